* ==================================================================================================================
* out_buf_tb.sp: the output buffer at 900 and 450 MHz into the clock tree's load, and with EN low, schematic
* ==================================================================================================================
* Stimulus, loads and the figures (duty_900_pct, duty_450_pct, t_rise_ps, p_mw, en_low_max_mv): README section 4.5.

.param t9={1/900e6} t4={1/450e6} te=80p
vdd9 vdd9 0 {vdd}
vdd4 vdd4 0 {vdd}
vdl vdl 0 {vdd}

* ---- oscillator stand-in: ideal pulse into a kit buf_2 (CKV is the DCO's buffered output)
vs9 s9 0 PULSE(0 {vdd} 0.2n {te} {te} {t9/2-te} {t9})
xb9 s9 0 0 vdl vdl ckv9 sky130_fd_sc_hd__buf_2
vs4 s4 0 PULSE(0 {vdd} 0.2n {te} {te} {t4/2-te} {t4})
xb4 s4 0 0 vdl vdl ckv4 sky130_fd_sc_hd__buf_2
cw9 ckv9 0 2f
cw4 ckv4 0 2f

ven ens 0 PWL(0 {vdd} 24n {vdd} 24.1n 0)
xenb ens 0 0 vdl vdl en sky130_fd_sc_hd__buf_2

xd9 ckv9 en o9 vdd9 0 out_buf
xd4 ckv4 en o4 vdd4 0 out_buf
ct9 o9 0 0.5p
cr9 o9 0 0.1p
ct4 o4 0 0.5p
cr4 o4 0 0.1p

.option method=trap
* ---- step at most 2 ps: 1/555 of the 900 MHz cycle
.tran 1p 30n 0 2p

.control
run
let vs = v(vdd9)[1]
let vh = vs/2
let v1 = 0.1*vs
let v9 = 0.9*vs
* ---- 900 MHz: cycles 10 to 14
meas tran r9a when v(o9)=$&vh rise=10 > /dev/null
meas tran f9a when v(o9)=$&vh fall=10 > /dev/null
meas tran r9b when v(o9)=$&vh rise=14 > /dev/null
meas tran f9b when v(o9)=$&vh fall=14 > /dev/null
* ---- 450 MHz: cycles 5 to 9
meas tran r4a when v(o4)=$&vh rise=5 > /dev/null
meas tran f4a when v(o4)=$&vh fall=5 > /dev/null
meas tran r4b when v(o4)=$&vh rise=9 > /dev/null
meas tran f4b when v(o4)=$&vh fall=9 > /dev/null
meas tran tr9 trig v(o9) val=$&v1 rise=10 targ v(o9) val=$&v9 rise=10 > /dev/null
meas tran i9 avg i(vdd9) from=10n to=18.8888888889n > /dev/null
meas tran e9 max v(o9) from=25.6n to=30n > /dev/null
meas tran e4 max v(o4) from=25.6n to=30n > /dev/null
* the fall follows the rise of the same cycle when the high phase comes first; otherwise use the next fall
let p9 = (r9b - r9a)/4
let d9 = 100*((f9a > r9a)*(f9a - r9a) + (f9a <= r9a)*(f9a + p9 - r9a))/p9
let p4 = (r4b - r4a)/4
let d4 = 100*((f4a > r4a)*(f4a - r4a) + (f4a <= r4a)*(f4a + p4 - r4a))/p4
let trp = tr9*1e12
let pmw = -i9*vs*1e3
let enl = 1e3*max(e9, e4)
echo "duty_900_pct = $&d9"
echo "duty_450_pct = $&d4"
echo "t_rise_ps = $&trp"
echo "p_mw = $&pmw"
echo "en_low_max_mv = $&enl"
.endc
.end
