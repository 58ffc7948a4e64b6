* RC low-pass for the raw-file reader's tests: R = 1 kohm, C = 1 pF, tau = 1 ns
* Known answers: a 0-to-1 V ramp from 0.5 ns to 0.51 ns gives v(out) = 1 - tau/tr*(exp(-(t-0.51n)/tau)
* - exp(-(t-0.5n)/tau)) after the ramp; at AC v(out) = 1/(1 + j*2*pi*f*tau), i(v1) = -(1 - v(out))/R.
* Run by make_rc_cases.sh; writes rc_tran_binary.ngraw, rc_tran_ascii.ngraw, rc_ac_binary.ngraw,
* rc_ac_ascii.ngraw (the extension is not .raw, which the repository ignores as simulation output).
V1 in 0 PULSE(0 1 0.5n 10p 10p 10n 20n) AC 1
R1 in out 1k
C1 out 0 1p
* interp: the output is resampled to the 0.2 ns step, 26 points, so the files stay small
.options interp
.control
set num_threads=1
tran 0.2n 5n
set filetype=binary
write rc_tran_binary.ngraw v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.ngraw v(in) v(out) i(v1)
ac dec 4 1e6 1e10
set filetype=binary
write rc_ac_binary.ngraw v(out) i(v1)
set filetype=ascii
write rc_ac_ascii.ngraw v(out) i(v1)
.endc
.end
