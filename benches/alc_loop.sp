ALC loop gain at 0.5 and 10 uA of photocurrent
.include $ROOT/spice/garray_tg.sp
.include $ROOT/benches/front_case.sp

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* FRONT END
* VCM carries the core's 8.6 pF and 2.7 uA, and TIA_OUT the G3 array at
* code 13.
.subckt alc_case IN OUT INT GATE VDD VSS
XF IN OUT OUT VCM INT GATE DRV DRV VDD VSS front_case
CVCM VCM VSS 8.6p
IVCM VCM VSS 2.7u
XG3 OUT Z VDD VSS VDD VDD VSS VSS VDD VSS VSS VDD VDD VSS garray_tg
VZ Z 0 1.07
.ends alc_case

* 0.5 UA
XA0 in0 out0 int0 gate0 vdd vss alc_case
VBREAK0 gate0 int0 dc 0 ac 0
IINJECT0 0 int0 dc 0 ac 0
CPD0 in0 vss 10p
IPD0 in0 vss dc 0.5u

* 10 UA
XA1 in1 out1 int1 gate1 vdd vss alc_case
VBREAK1 gate1 int1 dc 0 ac 0
IINJECT1 0 int1 dc 0 ac 0
CPD1 in1 vss 10p
IPD1 in1 vss dc 10u

* Gmin stepping can land the ALC's loop on a false point with its source
* fully on, IN near 1.7 V and TIA_OUT above VDD (slow_cold), so the
* operating point goes from the nodesets by Newton and source stepping.
.option gminsteps=0

.control
* Only the vectors read below are kept; the front's copies are large.
save v(out0) v(int0) v(gate0) i(vbreak0) v(xa0.xf.xfront.vref)
save v(out1) v(int1) v(gate1) i(vbreak1) v(xa1.xf.xfront.vref)

* OPERATING POINT
op
let offset0 = 1e3 * (v(out0) - v(xa0.xf.xfront.vref))
let offset1 = 1e3 * (v(out1) - v(xa1.xf.xfront.vref))
let gatev0 = v(int0)
let gatev1 = v(int1)
echo "tia_out_mv = $&offset0"
echo "tia_out_mv = $&offset1"

* TIA_OUT sits 85 to 115 mV over VREF on the ALC's target. Far from that the
* operating point is a false one, whose loop gain means nothing, so the
* margins are then left unprinted and their rows fail.
let plausible = (offset0 gt 40) and (offset0 lt 200) and (offset1 gt 40) and (offset1 lt 200)
set plausible = "$&plausible"
echo "gate_v = $&gatev0"
echo "gate_v = $&gatev1"

* LOOP GAIN
* Tian method at the integrator to source break: a voltage run, then a current run
alter @vbreak0[acmag]=1
alter @vbreak1[acmag]=1
ac dec 100 1 10meg
alter @vbreak0[acmag]=0
alter @vbreak1[acmag]=0
alter @iinject0[acmag]=1
alter @iinject1[acmag]=1
ac dec 100 1 10meg

let tv0 = -ac1.v(int0)/ac1.v(gate0)
let ti0 = (1 + i(vbreak0))/(-i(vbreak0))
let loop0 = (tv0*ti0 - 1)/(tv0 + ti0 + 2)
let tv1 = -ac1.v(int1)/ac1.v(gate1)
let ti1 = (1 + i(vbreak1))/(-i(vbreak1))
let loop1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let loopdb0 = db(loop0)
let loopdb1 = db(loop1)

* Phase in (-360, 0], so that a loop that feeds back positively reads a
* negative margin rather than one above 180 deg.
let loopph0 = 180*ph(loop0)/pi
let loopph1 = 180*ph(loop1)/pi
let loopph0 = loopph0 - 360*(loopph0 gt 0)
let loopph1 = loopph1 - 360*(loopph1 gt 0)

meas ac fc0 when loopdb0=0
meas ac phase0 find loopph0 at=fc0
meas ac fc1 when loopdb1=0
meas ac phase1 find loopph1 at=fc1
let pm0 = 180 + phase0
let pm1 = 180 + phase1
let fckhz0 = fc0/1e3
let fckhz1 = fc1/1e3
if $plausible
  echo "pm_deg = $&pm0"
  echo "pm_deg = $&pm1"
  echo "fu_khz = $&fckhz0"
  echo "fu_khz = $&fckhz1"
else
  echo "implausible operating point: TIA_OUT outside 40 to 200 mV over VREF"
end
.endc

.end
