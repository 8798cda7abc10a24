# Junction area in the reduced extraction

## What failed
layout/reduce.py merged parallel fingers keyed on the unordered pair of drain and source and then added ad, as, pd and ps by field name. A finger drawn the other way round therefore put its drain area on the kept device's source. Against Magic's netlist of the first drawn core, the reduced one held 39.6 instead of 26.8 um² of junction on fb, 43.5 instead of 29.0 on OUTP and OUTN, 18.6 instead of 24.4 on sa and sb, and 38.3 instead of 51.0 on rsb.

A merged wide device is also not the same circuit in the kit's models as its fingers. One 480 um device carried 4.3% more drain capacitance and 0.17% more current than the eight 60 um fingers that Magic extracts.

## Fix
Fingers merge by orientation, as m copies of the drawn finger (m and mult), and fingers whose perimeter is under their width (the dummies) stay apart. reduce.py computes every net's junction area, perimeter and capacitance in Magic's netlist and in its own output and refuses to write an output that differs on any net. The model's block runs on the two netlists agree on the lag beyond the input pole within 0.0001° at tt and ss_hot on the present core (`make reduction`).
