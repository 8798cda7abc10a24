# Chopper drivers and the controller's port cells

The stock flow buffers every output of the routed controller, and each output that reaches the analog top leaves through a sky130_fd_sc_hd__clkdlybuf4s15_1. Its output stage is a 0.42 um NMOS and a 1 um PMOS.

## What failed
The ports bench drives CHP and CH2P from a sky130_fd_sc_hd__dfrtp_1 through that cell, with the extracted core. With the first drivers, CHP reached only 0.40, 0.19, 0.53 and 0.49 V while the cell drove it high (tt, ss_cold, ss_hot, ff_hot), C1 and C2 never rose, and C1B and C2B stayed at VDDA. A whole conversion with the controller and that cell on every output did not convert. Every bench before it drove the drivers from an ideal source through 100 ohm with 1 ns edges, which overpowered the fault.

## Cause
In rotep_drivers_pair the true path started with a transmission gate from IN, and the first cross-coupled tie held the gate's output against the complement path. The cell on IN therefore had to overpower a 0.6/1.5 um inverter through the gate, so CHP and CH2P were the inputs of a ratioed latch and not gate inputs.

## Fix
Each pair now starts with an inverter of 3/7.5 um, which is the only load on IN, and the two paths (three inverters, and a transmission gate with two inverters) run from its output with the outputs swapped. The inverter is four times the first tie, so the gate switches its node at every corner and under mismatch. The sizes of both paths and ties were swept again over the four corners for the least skew from the drivers bench's 1 ns source and from the port cell. The ports bench now reads both phases at their rails at every corner (its chopper_drive row), and every whole-readout run drives the analog top through the cells that benches/controller_ports.spice takes from the routed netlist.

| drivers bench (1 ns through 100 ohm, 0.1 pF loads) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C1 skew, first drivers (ps) | 7.3 | 10.1 | 3.6 | 7.4 |
| C1 skew, present drivers (ps) | 2.1 | 8.0 | 1.6 | 2.1 |
| C1 mean edge delay, first drivers (ns) | 0.572 | 0.743 | 0.720 | 0.466 |
| C1 mean edge delay, present drivers (ns) | 0.577 | 0.799 | 0.719 | 0.451 |
| C1 latest edge delay, first drivers (ns) | 0.621 | 0.789 | 0.748 | 0.518 |
| C1 latest edge delay, present drivers (ns) | 0.701 | 0.946 | 0.799 | 0.537 |

The input inverter adds one stage, so the latest edge comes up to 0.16 ns later at ss_cold, while the mean of the four edges, which sets the demodulation phase, moves by at most 0.056 ns (0.0017° at 85 kHz). Inside the analog top, with the core's own switch gates and wiring in place of 0.1 pF, the skew is set by the unequal loads of the true and complement nets: 9 to 27 ps on C1 and 21 to 43 ps on C2 with the port cell, where the first drivers gave 10 to 23 ps and 29 to 48 ps from the 100 ohm source.

The port cells add 64 transistors to every whole-readout run. A 120 us slice of the tt conversion took 113.9 CPU-seconds against 82.6 with the 100 ohm sources, run side by side on one machine, with 6% more time points and 24% more load time per iteration.
