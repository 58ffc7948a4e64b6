* =====================================================================================================
* logic_cosim: the control logic (rtl/pll_cosim.sv) in ngspice through d_cosim, with sources on the analog side
* =====================================================================================================
* Run from the project root after `make cosim`:  ngspice -b benches/logic_cosim.sp
* The d_cosim instance and its bridges are what the loop deck copies; the stimulus is a locked counter and a
* fixed TDC reading, and the hold bit (in_w2[31]) opens the loop for the first 19 rises.
* stimulus, timing and figures: the datasheet's section on the logic

.option noacct
.model adc_in  adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
* delay: outputs change 0.2 ns after the CLK_REF rise (the analog side allows 2 ns)
* queue_size above the 160 input nodes (ngspice raises it itself, with a warning)
.model pll_logic d_cosim(simulation="build/cosim/pll_cosim.so" delay=0.2n queue_size=256)

* ---- sources (bench only)
vdd   a_hi 0 1.8
vss   a_lo 0 0
vref  s_ref 0 pulse(0 1.8 9.9n 200p 200p 9.8n 20n)
rref  s_ref a_clk 50
cref  a_clk 0 2f
vrst  s_rst 0 pwl(0 0 19.9n 0 20.1n 1.8)
rrst  s_rst a_rst 50
crst  a_rst 0 2f
* test_hold: set from the start, released at 400 ns (between rises 19 and 20)
vhold s_hold 0 pwl(0 1.8 399.9n 1.8 400.1n 0)
rhold s_hold a_hold 50
chold a_hold 0 2f
vcnt0 s_cnt0 0 pwl(
+ 0n 1.8  78n 1.8  78.1n 0
+ )
vcnt1 s_cnt1 0 pwl(
+ 0n 0  78n 0  78.1n 1.8  98n 1.8  98.1n 0  118n 0  118.1n 1.8  138n 1.8
+ 138.1n 0  158n 0  158.1n 1.8  178n 1.8  178.1n 0  198n 0  198.1n 1.8  218n 1.8
+ 218.1n 0  238n 0  238.1n 1.8  258n 1.8  258.1n 0  278n 0  278.1n 1.8  298n 1.8
+ 298.1n 0  318n 0  318.1n 1.8  338n 1.8  338.1n 0  358n 0  358.1n 1.8  378n 1.8
+ 378.1n 0  398n 0  398.1n 1.8  418n 1.8  418.1n 0  438n 0  438.1n 1.8  458n 1.8
+ 458.1n 0  478n 0  478.1n 1.8  498n 1.8  498.1n 0  518n 0  518.1n 1.8  538n 1.8
+ 538.1n 0  558n 0  558.1n 1.8  578n 1.8  578.1n 0  598n 0  598.1n 1.8  618n 1.8
+ 618.1n 0  638n 0  638.1n 1.8  658n 1.8  658.1n 0  678n 0  678.1n 1.8  698n 1.8
+ 698.1n 0  718n 0  718.1n 1.8  738n 1.8  738.1n 0  758n 0  758.1n 1.8  778n 1.8
+ 778.1n 0  798n 0  798.1n 1.8  818n 1.8  818.1n 0  838n 0  838.1n 1.8  858n 1.8
+ 858.1n 0  878n 0  878.1n 1.8  898n 1.8  898.1n 0  918n 0  918.1n 1.8  938n 1.8
+ 938.1n 0  958n 0  958.1n 1.8  978n 1.8  978.1n 0  998n 0  998.1n 1.8  1018n 1.8
+ 1018.1n 0  1038n 0  1038.1n 1.8  1058n 1.8  1058.1n 0  1078n 0  1078.1n 1.8  1098n 1.8
+ 1098.1n 0  1118n 0  1118.1n 1.8  1138n 1.8  1138.1n 0  1158n 0  1158.1n 1.8  1178n 1.8
+ 1178.1n 0  1198n 0  1198.1n 1.8  1218n 1.8  1218.1n 0  1238n 0  1238.1n 1.8  1258n 1.8
+ 1258.1n 0  1278n 0  1278.1n 1.8  1298n 1.8  1298.1n 0  1318n 0  1318.1n 1.8  1338n 1.8
+ 1338.1n 0  1358n 0  1358.1n 1.8  1378n 1.8  1378.1n 0  1398n 0  1398.1n 1.8  1418n 1.8
+ 1418.1n 0  1438n 0  1438.1n 1.8  1458n 1.8  1458.1n 0  1478n 0  1478.1n 1.8  1498n 1.8
+ 1498.1n 0  1518n 0  1518.1n 1.8  1538n 1.8  1538.1n 0  1558n 0  1558.1n 1.8  1578n 1.8
+ 1578.1n 0  1598n 0  1598.1n 1.8  1618n 1.8  1618.1n 0  1638n 0  1638.1n 1.8  1658n 1.8
+ 1658.1n 0  1678n 0  1678.1n 1.8  1698n 1.8  1698.1n 0
+ )
vcnt2 s_cnt2 0 pwl(
+ 0n 1.8  98n 1.8  98.1n 0  138n 0  138.1n 1.8  178n 1.8  178.1n 0  218n 0
+ 218.1n 1.8  258n 1.8  258.1n 0  298n 0  298.1n 1.8  338n 1.8  338.1n 0  378n 0
+ 378.1n 1.8  418n 1.8  418.1n 0  458n 0  458.1n 1.8  498n 1.8  498.1n 0  538n 0
+ 538.1n 1.8  578n 1.8  578.1n 0  618n 0  618.1n 1.8  658n 1.8  658.1n 0  698n 0
+ 698.1n 1.8  738n 1.8  738.1n 0  778n 0  778.1n 1.8  818n 1.8  818.1n 0  858n 0
+ 858.1n 1.8  898n 1.8  898.1n 0  938n 0  938.1n 1.8  978n 1.8  978.1n 0  1018n 0
+ 1018.1n 1.8  1058n 1.8  1058.1n 0  1098n 0  1098.1n 1.8  1138n 1.8  1138.1n 0  1178n 0
+ 1178.1n 1.8  1218n 1.8  1218.1n 0  1258n 0  1258.1n 1.8  1298n 1.8  1298.1n 0  1338n 0
+ 1338.1n 1.8  1378n 1.8  1378.1n 0  1418n 0  1418.1n 1.8  1458n 1.8  1458.1n 0  1498n 0
+ 1498.1n 1.8  1538n 1.8  1538.1n 0  1578n 0  1578.1n 1.8  1618n 1.8  1618.1n 0  1658n 0
+ 1658.1n 1.8  1698n 1.8  1698.1n 0
+ )
vcnt3 s_cnt3 0 pwl(
+ 0n 0  98n 0  98.1n 1.8  178n 1.8  178.1n 0  258n 0  258.1n 1.8  338n 1.8
+ 338.1n 0  418n 0  418.1n 1.8  498n 1.8  498.1n 0  578n 0  578.1n 1.8  658n 1.8
+ 658.1n 0  738n 0  738.1n 1.8  818n 1.8  818.1n 0  898n 0  898.1n 1.8  978n 1.8
+ 978.1n 0  1058n 0  1058.1n 1.8  1138n 1.8  1138.1n 0  1218n 0  1218.1n 1.8  1298n 1.8
+ 1298.1n 0  1378n 0  1378.1n 1.8  1458n 1.8  1458.1n 0  1538n 0  1538.1n 1.8  1618n 1.8
+ 1618.1n 0  1698n 0  1698.1n 1.8
+ )
vcnt4 s_cnt4 0 pwl(
+ 0n 0  78n 0  78.1n 1.8  98n 1.8  98.1n 0  118n 0  118.1n 1.8  138n 1.8
+ 138.1n 0  158n 0  158.1n 1.8  198n 1.8  198.1n 0  218n 0  218.1n 1.8  238n 1.8
+ 238.1n 0  258n 0  258.1n 1.8  278n 1.8  278.1n 0  298n 0  298.1n 1.8  318n 1.8
+ 318.1n 0  358n 0  358.1n 1.8  378n 1.8  378.1n 0  398n 0  398.1n 1.8  418n 1.8
+ 418.1n 0  438n 0  438.1n 1.8  458n 1.8  458.1n 0  478n 0  478.1n 1.8  518n 1.8
+ 518.1n 0  538n 0  538.1n 1.8  558n 1.8  558.1n 0  578n 0  578.1n 1.8  598n 1.8
+ 598.1n 0  618n 0  618.1n 1.8  638n 1.8  638.1n 0  678n 0  678.1n 1.8  698n 1.8
+ 698.1n 0  718n 0  718.1n 1.8  738n 1.8  738.1n 0  758n 0  758.1n 1.8  778n 1.8
+ 778.1n 0  798n 0  798.1n 1.8  838n 1.8  838.1n 0  858n 0  858.1n 1.8  878n 1.8
+ 878.1n 0  898n 0  898.1n 1.8  918n 1.8  918.1n 0  938n 0  938.1n 1.8  958n 1.8
+ 958.1n 0  998n 0  998.1n 1.8  1018n 1.8  1018.1n 0  1038n 0  1038.1n 1.8  1058n 1.8
+ 1058.1n 0  1078n 0  1078.1n 1.8  1098n 1.8  1098.1n 0  1118n 0  1118.1n 1.8  1158n 1.8
+ 1158.1n 0  1178n 0  1178.1n 1.8  1198n 1.8  1198.1n 0  1218n 0  1218.1n 1.8  1238n 1.8
+ 1238.1n 0  1258n 0  1258.1n 1.8  1278n 1.8  1278.1n 0  1318n 0  1318.1n 1.8  1338n 1.8
+ 1338.1n 0  1358n 0  1358.1n 1.8  1378n 1.8  1378.1n 0  1398n 0  1398.1n 1.8  1418n 1.8
+ 1418.1n 0  1438n 0  1438.1n 1.8  1478n 1.8  1478.1n 0  1498n 0  1498.1n 1.8  1518n 1.8
+ 1518.1n 0  1538n 0  1538.1n 1.8  1558n 1.8  1558.1n 0  1578n 0  1578.1n 1.8  1598n 1.8
+ 1598.1n 0  1638n 0  1638.1n 1.8  1658n 1.8  1658.1n 0  1678n 0  1678.1n 1.8  1698n 1.8
+ 1698.1n 0
+ )
vcnt5 s_cnt5 0 pwl(
+ 0n 1.8  98n 1.8  98.1n 0  138n 0  138.1n 1.8  178n 1.8  178.1n 0  198n 0
+ 198.1n 1.8  238n 1.8  238.1n 0  278n 0  278.1n 1.8  318n 1.8  318.1n 0  338n 0
+ 338.1n 1.8  378n 1.8  378.1n 0  418n 0  418.1n 1.8  458n 1.8  458.1n 0  498n 0
+ 498.1n 1.8  518n 1.8  518.1n 0  558n 0  558.1n 1.8  598n 1.8  598.1n 0  638n 0
+ 638.1n 1.8  658n 1.8  658.1n 0  698n 0  698.1n 1.8  738n 1.8  738.1n 0  778n 0
+ 778.1n 1.8  818n 1.8  818.1n 0  838n 0  838.1n 1.8  878n 1.8  878.1n 0  918n 0
+ 918.1n 1.8  958n 1.8  958.1n 0  978n 0  978.1n 1.8  1018n 1.8  1018.1n 0  1058n 0
+ 1058.1n 1.8  1098n 1.8  1098.1n 0  1138n 0  1138.1n 1.8  1158n 1.8  1158.1n 0  1198n 0
+ 1198.1n 1.8  1238n 1.8  1238.1n 0  1278n 0  1278.1n 1.8  1298n 1.8  1298.1n 0  1338n 0
+ 1338.1n 1.8  1378n 1.8  1378.1n 0  1418n 0  1418.1n 1.8  1458n 1.8  1458.1n 0  1478n 0
+ 1478.1n 1.8  1518n 1.8  1518.1n 0  1558n 0  1558.1n 1.8  1598n 1.8  1598.1n 0  1618n 0
+ 1618.1n 1.8  1658n 1.8  1658.1n 0  1698n 0  1698.1n 1.8
+ )
vcnt6 s_cnt6 0 pwl(
+ 0n 0  98n 0  98.1n 1.8  178n 1.8  178.1n 0  238n 0  238.1n 1.8  318n 1.8
+ 318.1n 0  378n 0  378.1n 1.8  458n 1.8  458.1n 0  518n 0  518.1n 1.8  598n 1.8
+ 598.1n 0  658n 0  658.1n 1.8  738n 1.8  738.1n 0  818n 0  818.1n 1.8  878n 1.8
+ 878.1n 0  958n 0  958.1n 1.8  1018n 1.8  1018.1n 0  1098n 0  1098.1n 1.8  1158n 1.8
+ 1158.1n 0  1238n 0  1238.1n 1.8  1298n 1.8  1298.1n 0  1378n 0  1378.1n 1.8  1458n 1.8
+ 1458.1n 0  1518n 0  1518.1n 1.8  1598n 1.8  1598.1n 0  1658n 0  1658.1n 1.8
+ )
rcnt0 s_cnt0 a_cnt0 50
rcnt1 s_cnt1 a_cnt1 50
rcnt2 s_cnt2 a_cnt2 50
rcnt3 s_cnt3 a_cnt3 50
rcnt4 s_cnt4 a_cnt4 50
rcnt5 s_cnt5 a_cnt5 50
rcnt6 s_cnt6 a_cnt6 50
ccnt0 a_cnt0 0 2f
ccnt1 a_cnt1 0 2f
ccnt2 a_cnt2 0 2f
ccnt3 a_cnt3 0 2f
ccnt4 a_cnt4 0 2f
ccnt5 a_cnt5 0 2f
ccnt6 a_cnt6 0 2f

* ---- input bridges: analog -> digital (static register bits tie to d_hi / d_lo)
abr_in [a_hi a_lo a_clk a_rst a_hold a_cnt6 a_cnt5 a_cnt4 a_cnt3 a_cnt2 a_cnt1 a_cnt0]
+ [d_hi d_lo d_clk d_rst d_hold d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0] adc_in

* ---- the logic: d_cosim [160 input nodes] [96 output nodes], each 32-bit word MSB first
alogic [
* in_w0[31:24] test_fine = 128
+ d_hi d_lo d_lo d_lo d_lo d_lo d_lo d_lo
* in_w0[23:19] test_band = 20
+ d_hi d_lo d_hi d_lo d_lo
* in_w0[18] test_en = 1, [17] ref_lost = 0
+ d_hi d_lo
* in_w0[16:10] cnt[6:0]
+ d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0
* in_w0[9:2] tdc_q[7:0] = 00001111 (n = 4)
+ d_lo d_lo d_lo d_lo d_hi d_hi d_hi d_hi
* in_w0[1] rst_n, [0] clk
+ d_rst d_clk
* in_w1[31] dith_wr = 0, [30:29] dith_in = 0 (reset default +-1 stays)
+ d_lo d_lo d_lo
* in_w1[28:21] c_off = 8
+ d_lo d_lo d_lo d_lo d_hi d_lo d_lo d_lo
* in_w1[20:0] fcw = 1178993 = 17.99001 (UQ5.16)
+ d_hi d_lo d_lo d_lo d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_lo d_hi d_lo d_hi d_hi d_hi d_lo d_lo d_lo d_hi
* in_w2[31] test_hold (node 64), [30] test_oen = 0
+ d_hold d_lo
* in_w2[29:20] rho = 392 = 1.531 (UQ2.8)
+ d_lo d_hi d_hi d_lo d_lo d_lo d_hi d_lo d_lo d_lo
* in_w2[19:0] test_kr = 301056 = 1176.0 (UQ12.8)
+ d_lo d_hi d_lo d_lo d_hi d_lo d_lo d_hi d_hi d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
* in_w3[31:16] test_inv_k = 32081 = 2^21/65.371
+ d_lo d_hi d_hi d_hi d_hi d_hi d_lo d_hi d_lo d_hi d_lo d_hi d_lo d_lo d_lo d_hi
* in_w3[15:0] test_k = 16735 = 65.371 = 1176/17.99 (UQ8.8)
+ d_lo d_hi d_lo d_lo d_lo d_lo d_lo d_hi d_lo d_hi d_lo d_hi d_hi d_hi d_hi d_hi
* in_w4[31:25] 0 (test_lms, test_frac), [24] gain_wr = 0 (alpha 5/64, beta 2^-11 stay)
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
* in_w4[23:20] beta_sh_in, [19:14] alpha_in (unused while gain_wr = 0)
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
* in_w4[13:0] g_b = 1888 = 118.0 (UQ10.4)
+ d_lo d_lo d_lo d_hi d_hi d_hi d_lo d_hi d_hi d_lo d_lo d_lo d_lo d_lo
+ ] [
* out_w0[31:25] int_err[6:0]
+ d_ie6 d_ie5 d_ie4 d_ie3 d_ie2 d_ie1 d_ie0
* out_w0[24:22] state[2:0], [21] clkout_en
+ d_st2 d_st1 d_st0 d_cken
* out_w0[20:13] fine[7:0]
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
* out_w0[12:8] band[4:0]
+ d_band4 d_band3 d_band2 d_band1 d_band0
* out_w0[7:0] dtc_code[7:0]
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
* out_w1[31:25] 0, [24] phi_valid
+ d_nc1_0 d_nc1_1 d_nc1_2 d_nc1_3 d_nc1_4 d_nc1_5 d_nc1_6 d_phiv
* out_w1[23:20] n_k[3:0]
+ d_nk3 d_nk2 d_nk1 d_nk0
* out_w1[19:0] phi[19:0] (Q7.12 UI)
+ d_phi19 d_phi18 d_phi17 d_phi16 d_phi15 d_phi14 d_phi13 d_phi12 d_phi11 d_phi10 d_phi9 d_phi8 d_phi7 d_phi6 d_phi5 d_phi4 d_phi3 d_phi2 d_phi1 d_phi0
* out_w2[31:12] 0
+ d_nc2_0 d_nc2_1 d_nc2_2 d_nc2_3 d_nc2_4 d_nc2_5 d_nc2_6 d_nc2_7 d_nc2_8 d_nc2_9 d_nc2_10 d_nc2_11 d_nc2_12 d_nc2_13 d_nc2_14 d_nc2_15 d_nc2_16 d_nc2_17 d_nc2_18 d_nc2_19
* out_w2[11:0] otw[11:0] (UQ8.4)
+ d_otw11 d_otw10 d_otw9 d_otw8 d_otw7 d_otw6 d_otw5 d_otw4 d_otw3 d_otw2 d_otw1 d_otw0
+ ] pll_logic

* ---- output bridges: digital -> analog (in the loop deck these feed kit std-cell buffers)
abr_code [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [code7 code6 code5 code4 code3 code2 code1 code0] dac_out
abr_fine [d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] dac_out
abr_band [d_band4 d_band3 d_band2 d_band1 d_band0] [band4 band3 band2 band1 band0] dac_out
abr_st   [d_st2 d_st1 d_st0 d_cken] [st2 st1 st0 cken] dac_out
abr_dbg  [d_ie6 d_ie5 d_ie4 d_ie3 d_ie2 d_ie1 d_ie0 d_phiv]
+ [ie6 ie5 ie4 ie3 ie2 ie1 ie0 phiv] dac_out
abr_phi  [d_phi19 d_phi18 d_phi17 d_phi16 d_phi15 d_phi14 d_phi13 d_phi12 d_phi11 d_phi10
+ d_phi9 d_phi8 d_phi7 d_phi6 d_phi5 d_phi4 d_phi3 d_phi2 d_phi1 d_phi0]
+ [phi19 phi18 phi17 phi16 phi15 phi14 phi13 phi12 phi11 phi10
+ phi9 phi8 phi7 phi6 phi5 phi4 phi3 phi2 phi1 phi0] dac_out
abr_otw  [d_otw11 d_otw10 d_otw9 d_otw8 d_otw7 d_otw6 d_otw5 d_otw4 d_otw3 d_otw2 d_otw1 d_otw0]
+ [otw11 otw10 otw9 otw8 otw7 otw6 otw5 otw4 otw3 otw2 otw1 otw0] dac_out

* step 50 ps: 1/400 of the reference cycle, 1/4 of the 200 ps clock edge
.tran 50p 1.7u 0 50p

.control
set num_threads=1
run
* words from the bridged bits (1 above 0.9 V)
let dcode = 0
let fine  = 0
let otw   = 0
let phiw  = 0
let k = 0
repeat 8
  let dcode = dcode + (v(code$&k) gt 0.9) * 2^k
  let fine  = fine  + (v(fine$&k) gt 0.9) * 2^k
  let k = k + 1
end
let k = 0
repeat 12
  let otw = otw + (v(otw$&k) gt 0.9) * 2^k
  let k = k + 1
end
let k = 0
repeat 19
  let phiw = phiw + (v(phi$&k) gt 0.9) * 2^k
  let k = k + 1
end
let phiw = phiw - (v(phi19) gt 0.9) * 2^19
let phi_ui = phiw / 4096
let state = (v(st2) gt 0.9) * 4 + (v(st1) gt 0.9) * 2 + (v(st0) gt 0.9)
let ie = 0
let k = 0
repeat 6
  let ie = ie + (v(ie$&k) gt 0.9) * 2^k
  let k = k + 1
end
let ie = ie - (v(ie6) gt 0.9) * 2^6
let ie_abs = abs(ie)
let phi_abs = abs(phi_ui) * (v(phiv) gt 0.9)
let otw_lsb = otw / 16
* figures: words sampled 10 ns after a rise (rise m at 10 + 20 m ns)
meas tran state_rise1 find state at=40n
meas tran state_rise3 find state at=80n
meas tran state_end find state at=1.69u
meas tran t_track when state=5.5 rise=1
* output delay: CLK_REF rise 1 (30 ns) to the state bit 0 that it sets (RESET -> ACQUIRE)
meas tran out_delay trig v(a_clk) val=0.9 rise=2 targ v(st0) val=0.9 rise=1
let track_rise = floor((t_track - 10e-9) / 20e-9 + 0.5)
echo "track_rise = $&track_rise"
meas tran dtc_code_min min dcode from=40n to=1.69u
meas tran dtc_code_max max dcode from=40n to=1.69u
meas tran fine_end find fine at=1.69u
meas tran fine_min min fine from=40n to=1.69u
meas tran fine_max max fine from=40n to=1.69u
meas tran otw_end find otw_lsb at=1.69u
* the hold: OTW and fine at OTW_0 = 128.0 through rise 19; the loop moves OTW after the release
meas tran hold_otw_min min otw_lsb from=40n to=399n
meas tran hold_otw_max max otw_lsb from=40n to=399n
meas tran hold_fine_min min fine from=40n to=399n
meas tran hold_fine_max max fine from=40n to=399n
meas tran otw_min_after min otw_lsb from=411n to=1.69u
meas tran otw_max_after max otw_lsb from=411n to=1.69u
meas tran int_err_abs_max max ie_abs from=100n to=1.69u
meas tran phi_abs_max max phi_abs from=100n to=1.69u
meas tran phi_mean avg phi_ui from=200n to=1.69u
.endc
.end
