# bias_start from an operating point

bias_start starts from the zero-current state with `uic`. A trial without it, meant to let the
photodiode start at its open-circuit voltage at sf -40 C, reached commit c3a5c34 with a merge.
ngspice then solved an operating point at zero supply whose node voltages were near 1e-230 V,
denormal numbers that made every step slow: the run at tt took over 11 minutes against 2 s and
stopped the CI run of commit 514a7c8 at its time-out, and the crossed run at fs 105 C stalled the
same way.

Fix: `uic` is back. bias_start then read 264, 310 and 235 ns at tt, ss_cold and ff_hot again.
