# Comment read as a Verilator pragma

## What failed

Verilator stopped on the d_cosim wrapper with BADVLTPRAGMA at its first comment line.

## Cause

Verilator treats a comment whose first word is "verilator" as a directive, whatever follows. The wrapper's comment began with the tool's name.

## Fix

The comment was reworded so that it does not start with "verilator".
