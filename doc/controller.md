# ROTEP controller

The controller (rtl/rotep_ctrl.sv, module rotep_ctrl) runs the modulator from the 6.12 MHz clock. A tick counter divides each drive period into 72 ticks of 5°. The controller drives the heater, both choppers, the comparator strobe and the integrator reset, chooses the reference of every window from the comparator's decision, and decimates the bitstream with a sinc1 filter. Every conversion runs in two halves of opposite polarity, so an unchopped DC current at the integrator cancels in the total count. Every output except PD and HEAT comes straight from a register, so the analog drivers see no decoding glitches, and leaves the routed controller through the flow's port buffer, sky130_fd_sc_hd__clkdlybuf4s15_1.

## Ports

| port | direction | width | use |
|---|---|---|---|
| CLK | input | 1 | 6.12 MHz clock |
| RST_N | input | 1 | asynchronous reset, active low |
| EN | input | 1 | wake-up request, asynchronous |
| TEST | input | 1 | test mode |
| CODE | input | 7 | test-mode delay in ticks of 5° |
| LEN | input | 1 | 0 for 2 x 64 windows, 1 for 2 x 16384 |
| CMP | input | 1 | comparator decision, high when v(OUTP) > v(OUTN) |
| PD | output | 1 | power-down, high is off |
| HEAT | output | 1 | heater drive |
| CHP | output | 1 | CH1 phase |
| CH2P | output | 1 | CH2 phase |
| INTRST | output | 1 | integrator reset, high shorts the integrator |
| CMPCLK | output | 1 | comparator strobe |
| TSEL | output | 1 | test-mode select |
| TSQ | output | 1 | test square wave |
| DOUT | output | 16 | count of 45° windows over both halves of the last conversion |
| DONE | output | 1 | one-clock strobe when DOUT is new |

The parameter RESET_PERIODS (default 3) sets the length of the first half's integrator reset in drive periods. The bias and the integrator common mode settle within a few microseconds of enable, and the ETF needs one drive period after the heater starts plus its own settling of about 7 to 12 us. Three periods (35.3 us) cover both.

## Normal operation

Tick n of a period is the clock cycle in which the tick counter holds n. The outputs follow this table in every period while the controller is awake.

| output | high on ticks |
|---|---|
| HEAT (normal mode, first half) | 0 to 35 |
| CH2P | 0 to 35, in every mode and window |
| CHP, 45° reference | 27 to 62 |
| CHP, 135° reference | 45 to 71 and 0 to 8 |
| CMPCLK | 16 |

A window runs from tick 18 to tick 17 of the next period. CMP is registered at the clock edge that starts tick 17, one tick after the strobe rises, and the new reference takes over at the edge that starts tick 18. In the first half the 135° reference is used after a high decision and the 45° reference after a low one. Window 0 of each half uses the 45° reference, because no decision of that half exists yet. CHP also runs the 45° reference while the integrator is held in reset.

A conversion has four phases, each of which starts at a window start (tick 18).

| phase | INTRST | length (LEN = 0) | length (LEN = 1) |
|---|---|---|---|
| first reset | high | RESET_PERIODS periods | RESET_PERIODS periods |
| first half, normal polarity | low | 64 windows | 16384 windows |
| middle reset | high | 2 periods | 2 periods |
| second half, inverted | low | 64 windows | 16384 windows |

EN passes two synchroniser flip-flops. Counting the first rising clock edge that samples EN high as edge 1, edge 3 wakes the controller, which releases PD and starts the tick counter at tick 18. INTRST falls at edge 3 + 72 × RESET_PERIODS (edge 219 by default), so the first window starts 218 clock cycles (35.6 us) after EN is sampled. INTRST rises again at the window start that ends the first half and falls 144 clock cycles later. At the window start that ends the second half, DOUT takes the number of windows of both halves that used the 45° reference, DONE is high for that one clock, and the next conversion starts with its own first reset in normal polarity. DONE therefore rises at edge 3 + 72 × (RESET_PERIODS + 2N + 2), where N is the number of windows in a half. DOUT holds until the next DONE and is cleared only by RST_N. μ is DOUT / 128 for LEN = 0 and DOUT / 32768 for LEN = 1.

| LEN | N | DONE after the first edge with EN high | at 6.12 MHz |
|---|---|---|---|
| 0 | 64 | 9578 clock cycles | 1565.03 us |
| 1 | 16384 | 2359658 clock cycles | 385.565 ms |

Every following conversion takes 72 × (RESET_PERIODS + 2N + 2) clock cycles from DONE to DONE (9576 for LEN = 0).

## Second half

The second half inverts the heater drive and the meaning of the decision together. A high decision then selects the 45° reference and a low one the 135° reference, and DOUT still counts windows that used the 45° reference on CHP. CH2P is never inverted.

The heater inverts at tick 0 of the first period of the middle reset, 54 clock cycles after INTRST rises, so it keeps whole half-periods and has been inverted for 90 ticks (14.7 us) when the second half's window 0 starts. It returns to normal polarity at tick 0 after DONE, inside the next first reset.

## Test mode

With TEST high, TSEL is high, HEAT stays low and TSQ carries the heater drive delayed by CODE ticks, inversion included, because it stands in for the heater. TSQ therefore inverts CODE ticks after the point where the heater would have inverted, which is at most 71 ticks and always before the middle reset ends. CODE values above 71 are treated as 71. The square wave then balances at φ = 135° − 90°·μ, where φ is 5° × CODE. With TEST low, TSQ and TSEL are low.

## Power-down, aborts and restart

| event | response |
|---|---|
| EN low | PD high and HEAT low through gates, without a clock. Every other output except DOUT and DONE returns to its reset value at once, and no DONE follows |
| TEST or LEN changed while awake | abort without DONE, restart with the first reset |
| CODE changed in test mode while awake | abort without DONE, restart with the first reset |
| CODE changed in normal mode | ignored |

EN low acts as an asynchronous clear of the synchroniser and the sequencer, because the radio may stop the clock as soon as it drops EN. TEST, LEN and CODE pass their own two-flop synchroniser, so a change takes effect at the third rising edge. An abort is taken in either half and in either reset alike. A restart keeps the tick counter running, and the new first reset ends RESET_PERIODS periods after the next window start, so it lasts at least RESET_PERIODS full periods. An abort in the middle reset or the second half returns the heater, or TSQ in test mode, to normal polarity at the next tick 0, which falls inside the new first reset. After EN rises again, the controller wakes as from power-up with the heater in normal polarity. With EN high, a new conversion follows every DONE and every abort.

After RST_N, PD is high, INTRST is high, DOUT is 0 and every other output is low.

## Co-simulation wrapper

rtl/rotep_cosim.v wraps the controller for d_cosim with one input and one output vector, because the generated Verilator wrapper reorders separate ports. d_cosim lists the most significant bit first.

| vector | bits, most significant first |
|---|---|
| din[15:0] | TICK[3:0], RST_N, EN, TEST, CODE[6:0], LEN, CMP |
| dout[24:0] | PD, HEAT, CHP, CH2P, INTRST, CMPCLK, TSEL, TSQ, DOUT[15:0], DONE |

TICK is the bench clock as a Gray-coded count of half ticks, read by XSPICE's d_source from build/controller_clock.txt, which `python -m rotep.clock` writes. Its rising edges lie half a tick after EN's nominal rise plus whole ticks, so every nominal time of the readout falls on an edge. The wrapper drives the controller's CLK from the lowest bit of the last count that it took, and it takes a count only when it is one ahead of that one, or while RST_N is low. d_cosim cannot take back what the controller has seen, and after a step that the solver rejects it passes the same inputs again, so without this rule a replayed clock edge would count as a tick. tests/logic/rotep_cosim_tb.v replays counts in Icarus and expects one rising CLK edge for each odd count.

`make cosim` builds build/rotep_cosim.so with ngspice's vlnggen script and writes the clock file. benches/cosim_smoke.sp runs it in ngspice from the project's root (`ngspice -b benches/cosim_smoke.sp`) and prints the measured times of PD, INTRST, CHP, CMPCLK and DONE in ticks.

## Verification

benches/logic.sh (`make logic`, bench logic) lints the RTL, runs the self-checking testbench tests/logic/rotep_ctrl_tb.sv in Verilator and the reset test tests/logic/rotep_reset_tb.sv in Icarus, and prints `failures` and `reset_unknowns`. It exits non-zero when a tool fails or a run ends without its result.

The testbench compares every output with a behavioural model in every clock cycle, halfway between the falling edge, where stimuli change, and the next rising edge. The model works from the edge count since wake-up and the tables above, and it derives TSQ from a delay line of the heater drive. A behavioural readout closes the loop, with an ETF stand-in lagging the heater drive by 80°, and the test square wave feeding the integrator directly in test mode. The readout can add an unchopped offset of one eighth of the signal, which shifts each half by about 8 counts in opposite directions.

| case | checked |
|---|---|
| first conversion after EN, LEN = 0 | DONE exactly 9578 clock cycles after the first edge with EN high |
| normal conversions, restart after DONE, random decisions | DOUT 76 to 80 at 80° |
| unchopped offset of +1/8 and −1/8 | DOUT 76 to 80 |
| EN low in the first half, the first reset, the middle reset (before and after the heater inverts) and the second half | restart, then DOUT 76 to 80 |
| LEN changed in the first half, in the first reset and in the middle reset | restart, then DOUT 76 to 80 |
| CODE changed in normal mode | ignored |
| TEST set and CODE changed in the second half, CODE changed in the middle reset, TEST cleared in the first reset | restart, then DOUT at the balance for CODE 18, 12 and 24 |
| CODE 71, 100 and 127 | clamped to 71 |
| EN dropped with the clock stopped, heater high in the first half and low in the second | PD high and HEAT low at once, then restart |
| test mode, LEN = 1, CODE 12, 18 and 24 | DONE exactly 2359658 cycles after EN at CODE 12, DOUT within 8 counts of the balance |
| normal mode, LEN = 1 | DOUT 20017 to 20032 |

After every abort the testbench also checks on its own that INTRST stays high for at least RESET_PERIODS periods and that the first window of the new conversion sees the heater, or TSQ delayed by CODE, in normal polarity against CH2P. The LEN = 0 ranges allow 2 counts on either side of the balance, one for each half. A run makes about 97 million checks.

The reset test samples all 25 output bits in reset and at 300 points after it, with EN high, with EN low and through a whole conversion in both modes, and counts every bit that is X or Z.

tests/faults/tsq_not_inverted.patch is a planted fault that drops the inversion of TSQ in the second half. The bench then reports 3,569,531 failures. The LEN = 1 test-mode results at CODE 12, 18 and 24 come out as 30037, 24576 and 19115 instead of about 27307, 16384 and 5461, and the LEN = 0 ones as 117, 96 and 75.

## Implementation

benches/flow.sh (`make flow`, bench flow) runs the stock OpenROAD flow on sky130hd under build/, with rtl/rotep_ctrl.sdc (163.4 ns clock, 30 ns input and output delays, 5% early and late derates) and two cores. The flow repairs the slow corner (ss_n40C_1v60, which is slower than ss_100C_1v60 at this supply) and the fast corner (ff_n40C_1v95, the fastest flip-flops). The script then times the routed design with its SPEF at each corner and prints the worst setup or hold slack of each, recovery and removal included. The violations figure adds detailed-routing DRC errors, antenna violations and maximum slew, capacitance and fanout violations.

| figure | result |
|---|---|
| slack_slow_ns | 0.253 (removal of the sequencer's reset; setup slack is 101 ns) |
| slack_fast_ns | 0.117 (removal of the sequencer's reset) |
| violations | 0 |
| standard-cell area | 5832 um² in a 16571 um² die, 98 flip-flops |

A full run took 8.5 minutes on a loaded machine.
