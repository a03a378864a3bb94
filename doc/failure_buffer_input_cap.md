# Buffer input capacitance read at half

The buffer pair was first sized at 28 um from an AC probe that divided the gate current by the 1 V
differential drive instead of by the 0.5 V on each gate. The probe therefore read half the real
capacitance, which was about 56 fF per side against the 40 fF limit.

The divider bench now takes the admittance from the current into GP and the voltage at the pin
itself. The pair is 12 um wide and the buffer adds 22 to 24 fF on each of GP and GN, including an
estimated 3 fF of wire, at every corner. The output swing stays above 940 mVppd at the smallest
specified input.
