* ==================================================================================================================
* tdc_tb.sp: the clock-gated 8-stage TDC (spice/tdc.spice) swept across its window in 4 ps steps in one transient
* ==================================================================================================================
* Stimulus, loads and the figures (step_ps, window_ps, bubbles, offset_ps, p_mw): README section 4.5.

.include spice/tdc.spice

.param per=20n dstep=4p dfirst=-120p ncyc=110 t0=2n
.csparam per={per}
.csparam dstep={dstep}
.csparam dfirst={dfirst}
.csparam ncyc={ncyc}
.csparam t0={t0}
.csparam vddc={vdd}

vdut vdut 0 {vdd}
vdrv vdrv 0 {vdd}

* ---- sources: 100 ps 0-100 % edges into kit buf_2 drivers
vst sts 0 PULSE(0 {vdd} {t0} 100p 100p 3n {per})
vck cks 0 PULSE(0 {vdd} {t0+dfirst} 100p 100p 1.5n {per+dstep})
xbst sts 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xbck cks 0 0 vdrv vdrv ckg sky130_fd_sc_hd__buf_2
* ---- route from snap to the TDC, about 40 um each
cst start 0 4f
cck ckg 0 4f

xdut start ckg q0 q1 q2 q3 q4 q5 q6 q7 vdut 0 tdc

* ---- loads: the logic's capture inputs (kit buf_1)
xl0 q0 0 0 vdrv vdrv o0 sky130_fd_sc_hd__buf_1
xl1 q1 0 0 vdrv vdrv o1 sky130_fd_sc_hd__buf_1
xl2 q2 0 0 vdrv vdrv o2 sky130_fd_sc_hd__buf_1
xl3 q3 0 0 vdrv vdrv o3 sky130_fd_sc_hd__buf_1
xl4 q4 0 0 vdrv vdrv o4 sky130_fd_sc_hd__buf_1
xl5 q5 0 0 vdrv vdrv o5 sky130_fd_sc_hd__buf_1
xl6 q6 0 0 vdrv vdrv o6 sky130_fd_sc_hd__buf_1
xl7 q7 0 0 vdrv vdrv o7 sky130_fd_sc_hd__buf_1

.option method=trap reltol=1e-4
* ---- step at most 20 ps: 1/1000 of the cycle, 1/5 of an input edge
.tran 2p {t0+ncyc*per} 0 100p

.control
run
* .csparam values carry rounding (110 comes back as 110 + 1e-14): count with a rounded copy
let ncy = floor(ncyc + 0.5)
let vth = vddc/2
let ncode = vector(ncy)
let delay = vector(ncy)
let bub = 0
let k = 0
while k lt ncy
  let ts = t0 + k*per + 12n
  let m = (time ge ts) and (time le ts+2n)
  let mm = mean(m)
  let b0 = (mean(v(q0)*m)/mm) gt vth
  let b1 = (mean(v(q1)*m)/mm) gt vth
  let b2 = (mean(v(q2)*m)/mm) gt vth
  let b3 = (mean(v(q3)*m)/mm) gt vth
  let b4 = (mean(v(q4)*m)/mm) gt vth
  let b5 = (mean(v(q5)*m)/mm) gt vth
  let b6 = (mean(v(q6)*m)/mm) gt vth
  let b7 = (mean(v(q7)*m)/mm) gt vth
  let nn = b0+b1+b2+b3+b4+b5+b6+b7
  let th = (b1 gt b0) or (b2 gt b1) or (b3 gt b2) or (b4 gt b3) or (b5 gt b4) or (b6 gt b5) or (b7 gt b6)
  let bub = bub + th
  let ncode[k] = nn
  let delay[k] = dfirst + k*dstep
  let k = k + 1
end
* transition j (1..8): half a step before the first delay whose code reaches j
let tj = vector(8)
let found = vector(8)*0
let j = 1
while j le 8
  let k = 0
  while k lt ncy
    if (found[j-1] eq 0) and (ncode[k] ge j)
      let tj[j-1] = delay[k] - dstep/2
      let found[j-1] = 1
    end
    let k = k + 1
  end
  let j = j + 1
end
let nfound = found[0]+found[1]+found[2]+found[3]+found[4]+found[5]+found[6]+found[7]
if nfound eq 8
  let jj = vector(8) + 1
  let jm = mean(jj)
  let tm = mean(tj)
  let slope = mean((jj-jm)*(tj-tm))/mean((jj-jm)*(jj-jm))
  let step_ps = slope*1e12
  let window_ps = (tj[7]-tj[0])*1e12 + step_ps
  let offset_ps = (tj[3]+tj[4])/2*1e12
  echo "step_ps = $&step_ps"
  echo "window_ps = $&window_ps"
  echo "offset_ps = $&offset_ps"
else
  echo "tdc_tb: only $&nfound of the 8 code transitions are inside the sweep"
end
echo "bubbles = $&bub"
let pw = -v(vdut)*i(vdut)
let ew = integ(pw)
let p_mw = ew[length(ew)-1]/(time[length(time)-1])*1e3
echo "p_mw = $&p_mw"

print delay ncode > codes.txt
.endc
.end
