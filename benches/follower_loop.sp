follower_loop: loop gain of the X, W and O followers (Tian injection at the M1 drain) and of the VCM buffer with and without its port load
.include $ROOT/spice/fvf.sp
.include $ROOT/spice/garray_n.sp
.include $ROOT/benches/front_case.sp

* Each follower is an fvf cell with the loads it sees inside mcfoa and bpcore.
* The wiring capacitors are each net's total in the extraction of the drawn
* core (make layout, then signoff run signoff/bpcore.toml).
* The loop is broken between D (M1 drain) and S (level shift top), which
* mcfoa joins. VPx has its positive end on the S side.

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 0.55
IB pb 0 5u
* As in mcfoa, each fixed source drops 0.3 V (NMOS) or 0.1 V (PMOS) on its
* source resistor.
XPB pb pb spb vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=8 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XRPB vdd spb 0 sky130_fd_pr__res_high_po_0p35 L=19
XPN nb pb spn vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=8 AD=6.96 AS=6.96 PD=48.58 PS=48.58
XRPN vdd spn 0 sky130_fd_pr__res_high_po_0p35 L=49
XNN nb nb snn 0 sky130_fd_pr__nfet_01v8 W=15 L=15 AD=4.35 AS=4.35 PD=30.58 PS=30.58
XRNN snn 0 0 sky130_fd_pr__res_high_po_0p35 L=149

* CODE 13
VS1 son 0 {vdd}
VS0 soff 0 0

* INPUT LEVELS
* Body-tied replicas at the density of M1 put X 50 mV below VCM and W and O
* on VCM, as the filter loop does.
VXL xl 0 0.50
IRX vdd yin 4u
XRX yin yin xl xl sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
IRW vdd zin 4u
XRW zin zin vcm vcm sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
VZ zcopy 0 1.07
VYL yload 0 1.0

* X FOLLOWER
XFX yin x dx sx gx pb nb vdd 0 fvf
VPX sx dx DC 0 AC 0
IPX 0 sx DC 0 AC 0
XN2 cx gx sn2 0 sky130_fd_pr__nfet_01v8 W=60 L=15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XRN2 sn2 0 0 sky130_fd_pr__res_high_po_0p35 L=6
XN3 zcopy yin cx cx sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XG2A x vcm son soff son son soff vdd 0 garray_n
XG2B x vcm son soff son son soff vdd 0 garray_n
XCLX x vcm sky130_fd_pr__cap_mim_m3_1 W=24.65 L=24.65 m=4
CX1 x 0 349f
CX2 cx 0 35f
CX3 dx 0 153f
CX4 gx 0 197f

* W FOLLOWER
XFW zin w dw sw gw pb nb vdd 0 fvf
VPW sw dw DC 0 AC 0
IPW 0 sw DC 0 AC 0
XN4 cw gw sn4 0 sky130_fd_pr__nfet_01v8 W=60 L=15 AD=17.4 AS=17.4 PD=120.58 PS=120.58
XRN4 sn4 0 0 sky130_fd_pr__res_high_po_0p35 L=6
XN5 py zin cw cw sky130_fd_pr__nfet_01v8_lvt W=20 L=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XP3 py py sp3 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=4 AD=14.5 AS=14.5 PD=100.58 PS=100.58
XRP3 vdd sp3 0 sky130_fd_pr__res_high_po_0p35 L=14
XP4 yload py sp4 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=4 AD=14.5 AS=14.5 PD=100.58 PS=100.58
XRP4 vdd sp4 0 sky130_fd_pr__res_high_po_0p35 L=14
XG1 w vcm son soff son son soff vdd 0 garray_n
XCLW w vcm sky130_fd_pr__cap_mim_m3_1 W=24.65 L=24.65 m=2
CW1 w 0 252f
CW2 cw 0 47f
CW3 py 0 44f
CW4 dw 0 153f
CW5 gw 0 187f

* O FOLLOWER
XFO zin o do so go pb nb vdd 0 fvf
VPO so do DC 0 AC 0
IPO 0 so DC 0 AC 0
XCO go 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=4
CO1 o 0 56f
CO2 do 0 139f
CO3 go 0 383f
CLOAD o 0 2p

* VCM BUFFER
* The front end with its TIA and ALC closed at 1 uA of photocurrent.
.subckt front_vcm VCM DRV SNS VDD
XF IN OUT OUT VCM GATE GATE DRV SNS VDD 0 front_case
CPD IN 0 10p
IPD IN 0 1u
.ends front_vcm

* The core is 8.6 pF of lead and bottom-plate capacitance, the G1 and G2
* returns (60 uS, here 16.7 kohm to an AC ground so that they load only in
* AC) and 2.7 uA of standing current drawn out of VCM into G2. The port adds
* up to 10 pF and 2 uA either way, set case by case with alterparam, so that
* one copy of the front end serves every case. The return is left out of the
* supply ramp that the bench starts from, where it would hold VCM down for
* milliseconds. The loop is broken between DRV and SNS by VINJ, a short at DC.
.param cport=0 iport=0
XV rvcm rx ry vdd front_vcm
CCORE rvcm 0 8.6p
RRET rvcm rret 16.7k
CRET rret 0 {ramp ? 1p : 1u}
ISTD rvcm 0 2.7u
CPORT rvcm 0 {cport+1f} ; 1 fF keeps the case without port load legal
IPORT 0 rvcm {iport}
VINJ ry rx dc 0 ac 0
IINJ 0 ry dc 0 ac 0
IZ 0 rvcm dc 0 ac 0

.control
* Only the vectors read below are kept; the front's copies are large.
save v(sx) v(sw) v(so) i(vpx) i(vpw) i(vpo) v(rvcm) v(rx) v(ry) i(vinj)
save v(xv.xf.xfront.xbuf_v5) v(xv.xf.xfront.xbuf_v3) v(xv.xf.xfront.xbuf_v1) v(xv.xf.xfront.xbuf_rf)

* Two runs per loop, voltage then current injection, in plots ac1 to ac6
let k = 0
foreach name x w o
  alter vp$name acmag = 1
  alter ip$name acmag = 0
  ac dec 50 100 1g
  let va = v(s$name)
  let ia = i(vp$name)
  alter vp$name acmag = 0
  alter ip$name acmag = 1
  ac dec 50 100 1g
  alter ip$name acmag = 0
  let k = k + 2
  let j = k - 1
  set first = ac$&j
  let vb = v(s$name)
  let ib = i(vp$name)
  let t = -1/(1 - 1/(2*({$first}.ia*vb - {$first}.va*ib) + {$first}.va + ib))
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let f = real(frequency)
  let n = length(mag)

* UNITY CROSSING
* A loop that never crosses unity inside the sweep reports 180 deg.
  let pm = 180
  let fu = 0
  let i = 1
  while i < n
    if mag[i] < 1
      let r = ln(mag[i-1])/(ln(mag[i-1]) - ln(mag[i]))
      let pm = 180 + ph[i-1] + r*(ph[i] - ph[i-1])
      let fu = f[i-1]*exp(r*ln(f[i]/f[i-1]))/1e6
      let i = n
    end
    let i = i + 1
  end
  let t0 = 20*log10(mag[0])
  echo "follower $name: dc loop gain $&t0 dB, unity crossing $&fu MHz"
  echo "pm_deg = $&pm"
end

* VCM LEVEL LAW
* VCM is the sum of three steps, each an nfet_01v8 Vgs up and one Vgs down.
op
let implant = v(xv.xf.xfront.xbuf_v5) - v(xv.xf.xfront.xbuf_v3)
let ptat = v(xv.xf.xfront.xbuf_v3) - v(xv.xf.xfront.xbuf_v1)
let follower = v(xv.xf.xfront.xbuf_v1) - v(xv.xf.xfront.xbuf_rf) + v(rvcm)
echo "vcm_step_implant_v = $&implant"
echo "vcm_step_ptat_v = $&ptat"
echo "vcm_step_follower_v = $&follower"

* VCM BUFFER LOOP
* Tian double injection: Tv = -v(x)/v(y) with the voltage probe,
* Ti = i(x side)/i(y side) with the current probe. Each case prints its own
* margin.
foreach case 0 1 2 3 4
  if $case = 1
    alterparam cport=10e-12
    alterparam iport=2e-6
  end
  if $case = 2
    alterparam iport=-2e-6
  end
  if $case = 3
    alterparam cport=0
    alterparam iport=2e-6
  end
  if $case = 4
    alterparam iport=-2e-6
  end
  reset
  alter @vinj[acmag] = 1
  ac dec 40 1e3 1e9
  let tv = -v(rx)/v(ry)
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1e3 1e9
  alter @iinj[acmag] = 0
  let ti = i(vinj)/(1 - i(vinj))
  let tv = {$vplot}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tldb = db(tl)
  let tlph = 180/pi*cph(tl)
  meas ac fuv when tldb=0 fall=1
  meas ac phv find tlph at=fuv
  meas ac dcv find tldb at=1e3
  let pmv = 180 + phv
  if $case = 0
    echo "vcm loop, core alone"
  end
  if $case = 1
    echo "vcm loop, core with 10 pF and 2 uA pushed in"
  end
  if $case = 2
    echo "vcm loop, core with 10 pF and 2 uA pulled out"
  end
  if $case = 3
    echo "vcm loop, core with 2 uA pushed in"
  end
  if $case = 4
    echo "vcm loop, core with 2 uA pulled out"
  end
  echo "vcm_loop_dc_db = $&dcv"
  echo "vcm_ugf_hz = $&fuv"
  echo "pm_deg = $&pmv"
end
alterparam iport=0
reset

* OUTPUT IMPEDANCE
alter @iz[acmag] = 1
ac dec 40 1e3 1e8
let zmag = mag(v(rvcm))
meas ac z100k find zmag at=1e5
meas ac z300k find zmag at=3e5
echo "zout_100khz_ohm = $&z100k"
echo "zout_300khz_ohm = $&z300k"
alter @iz[acmag] = 0

* OUTPUT NOISE
* ngspice gives the res_xhigh_po bodies no noise. The 5.2 Mohm of the
* stack filter would add about 5 nV/rtHz at 100 kHz, in RSS.
noise v(rvcm) iz dec 10 1e4 1e6
setplot previous
let vcm_noise = onoise_spectrum[10]*1e9
echo "vcm_noise_100khz_nv = $&vcm_noise"

.endc
.end
