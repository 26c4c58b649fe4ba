TIA loop gain and closed-loop bandwidth at trim codes 0 and 31
.include $ROOT/spice/garray_tg.sp
.include $ROOT/benches/front_case.sp

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* FRONT END
* VCM carries the core's 8.6 pF and 2.7 uA. The ALC's gate is held by 1 F,
* though not in the supply ramp that the bench starts from.
.subckt tia_case IN OUT FB GATE VDD VSS
XF IN OUT FB VCM GATE GATE DRV DRV VDD VSS front_case
CVCM VCM VSS 8.6p
IVCM VCM VSS 2.7u
CHOLD GATE VDD {ramp ? 1p : 1}
.ends tia_case

* CODE 0
XF0 in0 out0 fb0 gate0 vdd vss tia_case
VBREAK0 fb0 out0 dc 0 ac 0
IINJECT0 0 out0 dc 0 ac 0
CPD0 in0 vss 10p
IPD0 in0 vss dc 1u ac 0
XG30 out0 z0 vss vss vss vss vss vdd vdd vdd vdd vdd vdd vss garray_tg
VZ0 z0 0 1.07

* CODE 31
XF31 in31 out31 fb31 gate31 vdd vss tia_case
VBREAK31 fb31 out31 dc 0 ac 0
IINJECT31 0 out31 dc 0 ac 0
CPD31 in31 vss 10p
IPD31 in31 vss dc 1u ac 0
XG331 out31 z31 vdd vdd vdd vdd vdd vss vss vss vss vss vdd vss garray_tg
VZ31 z31 0 1.07

* Gmin stepping can land the ALC's loop on a false point with its source
* fully on, IN near 1.7 V and TIA_OUT above VDD (slow_cold), so the
* operating point goes from the nodesets by Newton and source stepping.
.option gminsteps=0

.control
* Only the vectors read below are kept; the front's copies are large.
save v(out0) v(fb0) i(vbreak0) v(out31) v(fb31) i(vbreak31)

* OPERATING POINT
op
let outdc0 = v(out0)
let outdc31 = v(out31)
echo "out_dc_v = $&outdc0"
echo "out_dc_v = $&outdc31"

* LOOP GAIN
* Tian method at the OUT to FB break: a voltage run, then a current run
alter @vbreak0[acmag]=1
alter @vbreak31[acmag]=1
ac dec 200 1k 1g
alter @vbreak0[acmag]=0
alter @vbreak31[acmag]=0
alter @iinject0[acmag]=1
alter @iinject31[acmag]=1
ac dec 200 1k 1g
alter @iinject0[acmag]=0
alter @iinject31[acmag]=0

* 200 points a decade keep the phase reading within 0.1 deg
let tv0 = -ac1.v(out0)/ac1.v(fb0)
let ti0 = (1 + i(vbreak0))/(-i(vbreak0))
let loop0 = (tv0*ti0 - 1)/(tv0 + ti0 + 2)
let loopdb0 = db(loop0)
let loopph0 = 180*cph(loop0)/pi
let tv31 = -ac1.v(out31)/ac1.v(fb31)
let ti31 = (1 + i(vbreak31))/(-i(vbreak31))
let loop31 = (tv31*ti31 - 1)/(tv31 + ti31 + 2)
let loopdb31 = db(loop31)
let loopph31 = 180*cph(loop31)/pi

meas ac fc0 when loopdb0=0
meas ac phase0 find loopph0 at=fc0
meas ac fc31 when loopdb31=0
meas ac phase31 find loopph31 at=fc31
let pm0 = 180 + phase0
let pm31 = 180 + phase31
echo "pm_deg = $&pm0"
echo "pm_deg = $&pm31"
let fcmhz0 = fc0/1e6
let fcmhz31 = fc31/1e6
echo "fc_mhz = $&fcmhz0"
echo "fc_mhz = $&fcmhz31"

* CLOSED-LOOP BANDWIDTH
* photocurrent drawn out of IN, -3 dB from the 1 kHz transimpedance, worse code
alter @ipd0[acmag]=1
alter @ipd31[acmag]=1
ac dec 200 1k 1g
meas ac zt0 find vdb(out0) at=1e3
meas ac zt31 find vdb(out31) at=1e3
let edge0 = zt0 - 3
let edge31 = zt31 - 3
meas ac f3db0 when vdb(out0)=$&edge0 fall=last
meas ac f3db31 when vdb(out31)=$&edge31 fall=last
let bw = min(f3db0, f3db31)/1e6
echo "bw_mhz = $&bw"
.endc

.end
