# The first closed loop: every block behavioural (`make loop-behav`)

Order of the work: the loop was first closed with every analog block a behavioural stand-in
(`spice/behav/`: XSPICE flops and delays, a ramp-and-comparator DTC, a d_osc oscillator) around the real
logic (rtl/, through d_cosim), to get the bench, the logic and the measurements right before any transistor
block existed. Then the transistor blocks went in: first everything but the oscillator and counter (the
`settle` bench's configuration), then those two (the `loop` bench, every block transistors). What broke, in
the order met (bench `loop_behav` at tt unless said):

1. **CLKOUT never toggled.** The logic gates CLKOUT until TRACK (the stand-in for LOCKED), and a ten-cycle run
   never leaves ACQUIRE, so the output had no edge to measure. Fix: a test-register bit, test_oen (in_w2[30]),
   enables CLKOUT while test_en is set; without it CLKOUT still follows TRACK.
2. **The TDC read 8 in every cycle.** The first version placed the reference from the logic's phase error of
   a short run, but a saturated TDC gives no phase error. Fix (`align` in loopbench): place the reference from
   the waveform first (the CKV rise after FREF_DLY aimed at about 100 ps, the TDC's middle), then, once the
   TDC reads inside 1..7, from the logic's own phase error.
3. **Counts off by 16 to 80.** The behavioural retime named its internal digital nodes d0..d6, the same nodes
   as its ports D0..D6 (SPICE names are not case-sensitive). Fix: internal names rd0..rd6 (and dq0.. for the
   flop outputs, which clashed with Q0.. in the same way in retime_beh and tdc_beh).
4. **The phase drifted out of the TDC window.** The first behavioural oscillator was a quadrature pair of
   integrators; trap at a 20 ps step made it run 0.1 % slow, and the preset fine code, an integer, left up to
   half an LSB (about 230 ppm) besides. With alpha = 3/32 the proportional path needs 0.085 UI of static
   phase error for each LSB of frequency error, nearly the TDC's half-window (4 steps of 26 ps = 0.094 UI).
   Fix: the oscillator is now d_osc (exact event times), the test register takes OTW_0 with its 4 fraction
   bits (test_frac, in_w4[26:23]), and the loop bench measures the DCO at the two fine codes either side of
   its estimate, so that the preset lands within a fraction of an LSB.
5. **Correction signs read against the value before the step were noise.** A 0.02 UI step is 22 ps, less
   than one 26 ps TDC step, and the ±1 dither moves the phase error by about as much, so the fine word's
   change after the step had either sign. Fix: the loop bench runs three copies of one deck from the same
   start, without a step and with a step of each sign, and reads each step's correction against the run
   without it: the same circuit and the same dither, so the difference is the step's own correction.

After these, `loop_behav` at tt (CPU 296 s, behavioural, no transistor block): count_errors 0 of 36 strobes,
sign_errors 0 (5 cycles with no change yet, the latency), lock_error_ppm 74 over a 9-cycle window (phase-error
rms 0.009 UI). The window was then made 12 cycles, since the frequency over a short window is bounded by the
phase wander at its ends (about 0.01 UI against 162 UI in 9 cycles).
