# DONE counted twice in the controller testbench

## What failed

The first run of benches/logic.sh on the two-half controller reported one failure: the second LEN = 1 test-mode case (CODE 18) read DOUT 27306, the result of the CODE 12 conversion before it.

## Cause

The new task that times DONE returns just after the rising edge at which DONE rises. The strobe counter samples DONE at the next rising edge, so the following wait_done saw that late count as a new DONE and returned at once. The DOUT it then read still held the previous result.

## Fix

The timing task waits two more clock cycles before it returns, so the strobe is counted before the next wait_done starts. The same run then reported failures = 0.
