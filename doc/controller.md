# ROTEP controller

The controller (rtl/rotep_ctrl.sv, module rotep_ctrl) runs the modulator from the 6.12 MHz clock. A tick counter divides each drive period into 72 ticks of 5°. The controller drives the heater, both choppers, the comparator strobe and the integrator reset, chooses the reference of every window from the comparator's decision, and decimates the bitstream with a sinc1 filter. Every output except PD and HEAT comes straight from a register, so the analog drivers see no decoding glitches.

## Ports

| port | direction | width | use |
|---|---|---|---|
| CLK | input | 1 | 6.12 MHz clock |
| RST_N | input | 1 | asynchronous reset, active low |
| EN | input | 1 | wake-up request, asynchronous |
| TEST | input | 1 | test mode |
| CODE | input | 7 | test-mode delay in ticks of 5° |
| LEN | input | 1 | 0 for 128 windows, 1 for 32768 |
| CMP | input | 1 | comparator decision, high when v(OUTP) > v(OUTN) |
| PD | output | 1 | power-down, high is off |
| HEAT | output | 1 | heater drive |
| CHP | output | 1 | CH1 phase |
| CH2P | output | 1 | CH2 phase |
| INTRST | output | 1 | integrator reset, high shorts the integrator |
| CMPCLK | output | 1 | comparator strobe |
| TSEL | output | 1 | test-mode select |
| TSQ | output | 1 | test square wave |
| DOUT | output | 16 | count of 45° windows of the last conversion |
| DONE | output | 1 | one-clock strobe when DOUT is new |

The parameter RESET_PERIODS (default 9) sets the length of the integrator reset in drive periods.

## Normal operation

Tick n of a period is the clock cycle in which the tick counter holds n. The outputs follow this table in every period while the controller is awake.

| output | high on ticks |
|---|---|
| HEAT (normal mode, before the chop inversion) | 0 to 35 |
| CH2P | 0 to 35, in every mode and window |
| CHP, 45° reference | 27 to 62 |
| CHP, 135° reference | 45 to 71 and 0 to 8 |
| CMPCLK | 16 |

A window runs from tick 18 to tick 17 of the next period. CMP is registered at the clock edge that starts tick 17, one tick after the strobe rises, and the new reference takes over at the edge that starts tick 18. The 135° reference is used after a high decision and the 45° reference after a low one. Window 0 always uses the 45° reference, because no decision of the conversion exists yet. CHP also runs the 45° reference while the integrator is held in reset.

EN passes two synchroniser flip-flops. The third rising clock edge with EN high wakes the controller, which releases PD and starts the tick counter at tick 18. INTRST stays high for exactly RESET_PERIODS periods (648 clock cycles by default) and falls at a window start. The controller then counts 128 windows (LEN = 0) or 32768 windows (LEN = 1). At the window start after the last window, DOUT takes the number of windows that used the 45° reference, DONE is high for that one clock, and the next conversion starts with its own integrator reset. DOUT holds until the next DONE and is cleared only by RST_N.

## Chop inversion

From window 16384 of a 32768-window conversion, the heater drive is inverted and a high decision selects the 45° reference instead of the 135° one. The heater inverts at tick 0 of the period in which window 16384 starts, so the heater keeps whole half-periods, and it returns to normal polarity at tick 0 of the period in which the conversion ends. DOUT still counts windows that used the 45° reference on CHP. CH2P is never inverted.

## Test mode

With TEST high, TSEL is high, HEAT stays low and TSQ carries the heater drive, chop inversion included, delayed by CODE ticks. TSQ therefore inverts CODE ticks after the point where the heater would have inverted. CODE values above 71 are treated as 71. The square wave then balances at φ = 135° − 90°·μ, where φ is 5° × CODE and μ is DOUT over the window count. With TEST low, TSQ and TSEL are low.

## Power-down, aborts and restart

| event | response |
|---|---|
| EN low | PD high and HEAT low through gates, without a clock; every other output returns to its reset value at once, except DOUT and DONE; no DONE |
| TEST or LEN changed while awake | abort without DONE, restart with the integrator reset |
| CODE changed in test mode while awake | abort without DONE, restart with the integrator reset |
| CODE changed in normal mode | ignored |

EN low acts as an asynchronous clear of the synchroniser and the sequencer, because the radio may stop the clock as soon as it drops EN. TEST, LEN and CODE pass their own two-flop synchroniser, so a change takes effect at the third rising edge. A restart keeps the tick counter running, and the new integrator reset ends RESET_PERIODS periods after the next window start, so it lasts at least RESET_PERIODS full periods. With EN high, a new conversion follows every DONE and every abort.

After RST_N, PD is high, INTRST is high, DOUT is 0 and every other output is low.

## Co-simulation wrapper

rtl/rotep_cosim.v wraps the controller for d_cosim with one input and one output vector, because the generated Verilator wrapper reorders separate ports. d_cosim lists the most significant bit first.

| vector | bits, most significant first |
|---|---|
| din[12:0] | CLK, RST_N, EN, TEST, CODE[6:0], LEN, CMP |
| dout[24:0] | PD, HEAT, CHP, CH2P, INTRST, CMPCLK, TSEL, TSQ, DOUT[15:0], DONE |

`make cosim` builds build/rotep_cosim.so with ngspice's vlnggen script. benches/cosim_smoke.sp runs it in ngspice from the project's root (`ngspice -b benches/cosim_smoke.sp`) and prints the measured times of PD, INTRST, CHP, CMPCLK and DONE in ticks.

## Verification

benches/logic.sh (`make logic`, bench logic) lints the RTL, runs the self-checking testbench tests/logic/rotep_ctrl_tb.sv in Verilator and the reset test tests/logic/rotep_reset_tb.sv in Icarus, and prints `failures` and `reset_unknowns`. It exits non-zero when a tool fails or a run ends without its result.

The testbench compares every output with a behavioural model in every clock cycle, halfway between the falling edge, where stimuli change, and the next rising edge. The model works from the edge count since wake-up and the tables above, and it derives TSQ from a delay line of the heater drive. A behavioural readout closes the loop, with an ETF stand-in lagging the heater drive by 80°, and the test square wave feeding the integrator directly in test mode. The sequence covers normal 128-window conversions, the restart after DONE, random decisions, aborts by EN, LEN, TEST and CODE and the restarts after them, CODE 71, 100 and 127, EN dropped with the clock stopped on either heater level, test mode at CODE 12, 18 and 24 over 32768 windows, and one normal 32768-window conversion. The 32768-window results must match the square-wave balance within 8 counts.

The reset test samples all 25 output bits in reset and at 40 points after it, with EN high, with EN low and in test mode, and counts every bit that is X or Z.

tests/faults/tsq_not_inverted.patch is a planted fault that drops the inversion of TSQ. The bench then reports about 3.5 million failures, and the 32768-window test-mode results at CODE 12, 18 and 24 come out as 13653, 8192 and 19115 instead of about 27307, 16384 and 5461.

## Implementation

benches/flow.sh (`make flow`, bench flow) runs the stock OpenROAD flow on sky130hd under build/, with rtl/rotep_ctrl.sdc (163.4 ns clock, 30 ns input and output delays, 5% early and late derates) and two cores. The flow repairs the slow corner (ss_n40C_1v60, which is slower than ss_100C_1v60 at this supply) and the fast corner (ff_n40C_1v95, the fastest flip-flops). The script then times the routed design with its SPEF at each corner and prints the worst setup or hold slack of each, recovery and removal included. The violations figure adds detailed-routing DRC errors, antenna violations and maximum slew, capacitance and fanout violations.

| figure | result |
|---|---|
| slack_slow_ns | 0.358 (hold; setup slack is 101 ns) |
| slack_fast_ns | 0.117 (removal of the sequencer's reset) |
| violations | 0 |
| standard-cell area | 6023 um² in a 17327 um² die, 100 flip-flops |

A full run takes about 5 minutes.
