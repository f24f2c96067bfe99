*------------------------------------------------------------------------------
* pbuf.sp  one phase buffer into its lane trunk
*------------------------------------------------------------------------------
* A differential source stands in for a ring node pair: two sines in antiphase, 0.7 V per side, top
* at VDD (common mode VDD - 0.35 V), 800 MHz, each through 1 kOhm, the ring load's large-signal
* resistance (0.63 V swing at 0.6 mA); INP and INN are the converter's pins. The lane inverters sit
* on VDDL, a source of their own, so power_mw counts the converter, the drivers and the charging of
* trunk and lane inputs.
* Figures: delay_ps, input crossing (INP = INN, rising) to PH at the farthest lane input (T4)
* crossing VDD/2; duty_pct at T4; power_mw from VDD over 16 cycles; cin_ff, the converter's input
* capacitance from the in-phase part of INP's current (its fundamental over 16 cycles).
.include $ROOT/benches/lane_load.spice
.param f=800e6 sw=0.7
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VP inps 0 sin({vdd-sw/2} {sw/2} {f} 0 0 0)
VN inns 0 sin({vdd-sw/2} {sw/2} {f} 0 0 180)
RP inps inp 1k
RN inns inn 1k
XC inp inn out vdd 0 conv
XD out ph vdd 0 pbuf_drv
XL ph vddl 0 lane_load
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
meas tran iv avg i(vdd) from=5n to=25n > /dev/null
let delay_ps = (tr1 - tcr)*1e12
let duty_pct = (tf1 - tr1)/(tr2 - tr1)*100
let power_mw = -iv*2*vh*1e3
print delay_ps duty_pct power_mw
* input capacitance: the part of INP's current in phase with dv/dt, on a uniform time grid
linearize v(inp) i(vp)
let t = time
let ic = -i(vp)
let n1 = floor(5n/(t[1]-t[0]))
let n2 = length(t) - 1
let cq = mean(ic[n1,n2] * cos(w*t[n1,n2]))
let cin_ff = 2*cq/(0.35*w)*1e15
print cin_ff
.endc
.end
