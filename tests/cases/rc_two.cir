* RC low-pass, two analyses in one batch run (ngspice -b -r): the raw file holds two plots,
* AC first and transient last. R = 1 kohm, C = 1 pF. Run by make_rc_cases.sh.
V1 in 0 PULSE(0 1 0.5n 10p 10p 10n 20n) AC 1
R1 in out 1k
C1 out 0 1p
.tran 0.2n 5n
.ac dec 4 1e6 1e10
.end
