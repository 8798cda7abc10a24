# Wake-up read as 106 us at ff_hot

The first whole-readout wake-up bench read 105.9 us at ff_hot against a limit of 100 us, and under 2 us at the other corners. The integrator common mode had settled to 0.9555 V within 5 us of enable and stayed within 0.03 mV of it when sampled every 5 us.

Two things made the figure wrong. The bench took the last instant at which the common mode lay more than 10 mV from its final value, and at ff_hot the CH1 and CH2 edges put spikes of a few nanoseconds and more than 10 mV on the outputs. The run also went on past the end of the integrator reset, where the first window moves the outputs by design.

The bench now reads the common mode through a 0.5 us filter and ends before the reset is released. It reads 2.74 us at ff_hot and 2.62 us at tt.
