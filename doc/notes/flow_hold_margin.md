# Hold repair in the controller's flow

## What failed

The first run of the stock OpenROAD flow stopped in clock tree synthesis with RSZ-0060 (maximum buffer count reached) after inserting 151 hold buffers, with hold slack still about -0.2 ns on register-to-register paths such as the DOUT and window counters.

## Cause

The SDC set one clock uncertainty of 0.5 ns for setup and hold. The shortest paths in the design are a flip-flop output straight into the next flip-flop, and at the fast corner a clock-to-output delay of about 0.2 ns cannot cover 0.5 ns of hold uncertainty plus the flow's hold margin, so every such path needed several delay buffers.

## Fix

Setup and hold uncertainty are now given separately (1.0 ns for setup against the 163.4 ns period, 0.05 ns for hold). The flow then routes cleanly and the worst hold slack is 0.117 ns at the fast corner, with 5% derates.
