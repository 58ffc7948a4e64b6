* ==================================================================================================================
* ref_buf_tb.sp: the reference buffer at 45 % and 55 % duty, and with EN low, at one corner, schematic
* ==================================================================================================================
* Stimulus, loads and the figures (fref_p_width_ns, t_fref_p_ns, t_clk_ref_ns, p_mw, en_low_max_mv): README section 4.5.

.param per=20n tr=250p
* PULSE edges are 0-100 %: 250 ps gives 200 ps 10-90 %. High time at 50 % = pw + tr.
.param pw45={0.45*per-tr} pw55={0.55*per-tr}

vdd45 vdd45 0 {vdd}
vdd55 vdd55 0 {vdd}
vdl vdl 0 {vdd}

* ---- reference: ideal pulse behind 50 ohm
vs45 s45 0 PULSE(0 {vdd} 2n {tr} {tr} {pw45} {per})
rs45 s45 refin45 50
vs55 s55 0 PULSE(0 {vdd} 2n {tr} {tr} {pw55} {per})
rs55 s55 refin55 50

* ---- EN: high before the first reference edge, low at 115 ns (reference low), through a kit buf_2
ven ens 0 PWL(0 0 0.5n 0 0.6n {vdd} 115n {vdd} 115.1n 0)
xenb ens 0 0 vdl vdl en sky130_fd_sc_hd__buf_2

xd45 refin45 fp45 cr45 en vdd45 0 ref_buf
xd55 refin55 fp55 cr55 en vdd55 0 ref_buf

* ---- loads: the next stages' kit inputs plus route estimates
xlf45 fp45 0 0 vdl vdl fpo45 sky130_fd_sc_hd__inv_2
cfp45 fp45 0 10f
xlc45 cr45 0 0 vdl vdl cro45 sky130_fd_sc_hd__clkbuf_4
ccr45 cr45 0 20f
xlf55 fp55 0 0 vdl vdl fpo55 sky130_fd_sc_hd__inv_2
cfp55 fp55 0 10f
xlc55 cr55 0 0 vdl vdl cro55 sky130_fd_sc_hd__clkbuf_4
ccr55 cr55 0 20f
cfo45 fpo45 0 5f
cco45 cro45 0 5f
cfo55 fpo55 0 5f
cco55 cro55 0 5f

.option method=trap
* ---- step at most 10 ps: 1/2000 of the reference cycle, 1/20 of its edge
.tran 5p 160n 0 10p

.control
run
let vs = v(vdd45)[1]
let vh = vs/2
* ---- cycle 3 (rise at 42 ns): well after EN and start-up
meas tran w45 trig v(fp45) val=$&vh rise=3 targ v(fp45) val=$&vh fall=3 > /dev/null
meas tran w55 trig v(fp55) val=$&vh rise=3 targ v(fp55) val=$&vh fall=3 > /dev/null
meas tran tf trig v(refin45) val=$&vh rise=3 targ v(fp45) val=$&vh rise=3 > /dev/null
meas tran tc trig v(refin45) val=$&vh rise=3 targ v(cr45) val=$&vh rise=3 > /dev/null
meas tran i45 avg i(vdd45) from=42n to=102n > /dev/null
meas tran f45 max v(fp45) from=118n to=160n > /dev/null
meas tran c45 max v(cr45) from=118n to=160n > /dev/null
meas tran f55 max v(fp55) from=118n to=160n > /dev/null
meas tran c55 max v(cr55) from=118n to=160n > /dev/null
let fw45 = w45*1e9
let fw55 = w55*1e9
let tfn = tf*1e9
let tcn = tc*1e9
let pmw = -i45*vs*1e3
let enl = 1e3*max(max(f45, c45), max(f55, c55))
echo "fref_p_width_ns = $&fw45"
echo "fref_p_width_ns = $&fw55"
echo "t_fref_p_ns = $&tfn"
echo "t_clk_ref_ns = $&tcn"
echo "p_mw = $&pmw"
echo "en_low_max_mv = $&enl"
.endc
.end
