*------------------------------------------------------------------------------
* pbuf.sp  one phase pair into its two lane trunks
*------------------------------------------------------------------------------
* A differential source stands in for a ring node pair: two sines in antiphase, 0.7 V per side
* (sw), top at VDD (common mode VDD - sw/2), 800 MHz, each through 1 kOhm, the ring load's
* large-signal resistance (0.63 V swing at 0.6 mA). One converter feeds two drivers, each into its
* own lane trunk (PH and its complement PHC). The lane inverters sit on VDDL, a source of their
* own, so VDD carries the converter, the drivers and the charging of trunks and lane inputs.
* Figures: delay_ps, input crossing (INP = INN, rising) to PH at the farthest lane input (T4)
* crossing VDD/2, and delay_comp_ps the same for PHC from the falling crossing; duty_pct and
* duty_comp_pct at T4; power_mw, half of VDD's power over 16 cycles (one path); cin_ff, the
* converter's input capacitance from the in-phase part of INP's current (its fundamental over
* 16 cycles).
* The converter and drivers are their schematics here; drawn, they are judged inside vco (phases).
.include $ROOT/build/xschem/conv.spice
.include $ROOT/build/xschem/pbuf_drv.spice
.include $ROOT/benches/lane_load.spice
.param f=800e6 sw=0.7
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VP inps 0 sin({vdd-sw/2} {sw/2} {f} 0 0 0)
VN inns 0 sin({vdd-sw/2} {sw/2} {f} 0 0 180)
RP inps inp 1k
RN inns inn 1k
XC inp inn out outc vdd 0 conv
XD out ph vdd 0 pbuf_drv
XDC outc phc vdd 0 pbuf_drv
XL ph vddl 0 lane_load
XLC phc vddl 0 lane_load
.control
set num_threads=1
let per = 1.25e-9
let w = 2*pi/per
tran 6.25p 25n 0 6.25p
let vh = v(vdd)[0]/2
meas tran tcr when v(inp)=v(inn) rise=1 td=10n > /dev/null
meas tran tr1 when v(xl.t4)=$&vh rise=1 td=$&tcr > /dev/null
meas tran tf1 when v(xl.t4)=$&vh fall=1 td=$&tr1 > /dev/null
meas tran tr2 when v(xl.t4)=$&vh rise=1 td=$&tf1 > /dev/null
meas tran tcf when v(inp)=v(inn) fall=1 td=10n > /dev/null
meas tran ur1 when v(xlc.t4)=$&vh rise=1 td=$&tcf > /dev/null
meas tran uf1 when v(xlc.t4)=$&vh fall=1 td=$&ur1 > /dev/null
meas tran ur2 when v(xlc.t4)=$&vh rise=1 td=$&uf1 > /dev/null
meas tran iv avg i(vdd) from=5n to=25n > /dev/null
meas tran vpp pp v(inps) from=5n to=25n > /dev/null
let delay_ps = (tr1 - tcr)*1e12
let duty_pct = (tf1 - tr1)/(tr2 - tr1)*100
let delay_comp_ps = (ur1 - tcf)*1e12
let duty_comp_pct = (uf1 - ur1)/(ur2 - ur1)*100
let power_mw = -iv*vh*1e3
print delay_ps duty_pct delay_comp_ps duty_comp_pct power_mw
let amp = vpp/2
set amp = $&amp
* input capacitance: the part of INP's current in phase with dv/dt, on a uniform time grid
linearize v(inp) i(vp)
let t = time
let ic = -i(vp)
let n1 = floor(5n/(t[1]-t[0]))
let n2 = length(t) - 1
let cq = mean(ic[n1,n2] * cos(w*t[n1,n2]))
let cin_ff = 2*cq/($amp*w)*1e15
print cin_ff
.endc
.end
