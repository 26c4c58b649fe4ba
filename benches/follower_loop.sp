follower_loop: loop gain of the X, W and O followers (Tian injection at the M1 drain) and of the VCM buffer with and without its port load
.include $ROOT/spice/mcfoa.sp
.include $ROOT/spice/refs.sp

* Each follower is an fvf cell with the loads it sees inside mcfoa and bpcore.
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
XCLX x vcm sky130_fd_pr__cap_mim_m3_1 W=49.9 L=49.9
CX1 x 0 60f
CX2 cx 0 10f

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
XCLW w vcm sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2
CW1 w 0 60f
CW2 cw 0 10f
CW3 py 0 15f

* O FOLLOWER
XFO zin o do so go pb nb vdd 0 fvf
VPO so do DC 0 AC 0
IPO 0 so DC 0 AC 0
XCO go 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
CO1 o 0 50f
CLOAD o 0 2p

* VCM BUFFER
* The refs block as used, and two copies of its buffer with the loop broken
* between DRV and SNS: one with nothing on VCM, one with the port limit of
* 10 pF and 2 uA pushed in. Sinking is the worse direction, because the
* extra shunt current raises gm2 and lowers the damping. RCORE stands for the
* G1 and G2 returns (100k and 50k to nodes at VCM).
IREF 0 riref 5u
RREF riref 0 10meg
CREF riref 0 1p
XBIAS riref rib0 rib1 rib2 vdd 0 bias

VDDR rvddr 0 {vdd}
XREFS rvcm rvref rib2 rvddr 0 refs
RCORE rvcm rcore 33k
VCORE rcore 0 0.45
CCORE rvcm 0 0.3p
IZ 0 rvcm dc 0 ac 0 ; output impedance probe

XOPEN0 rvcm0 rvref0 rib0 rx0 ry0 vdd 0 vcm_buf
VINJ0 ry0 rx0 dc 0 ac 1
IINJ0 0 ry0 dc 0 ac 0
RCORE0 rvcm0 rcore 33k
CCORE0 rvcm0 0 0.3p

XOPEN1 rvcm1 rvref1 rib1 rx1 ry1 vdd 0 vcm_buf
VINJ1 ry1 rx1 dc 0 ac 1
IINJ1 0 ry1 dc 0 ac 0
RCORE1 rvcm1 rcore 33k
CCORE1 rvcm1 0 0.3p
CLOAD1 rvcm1 0 10p
ILOAD1 0 rvcm1 2u


.control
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

* VCM BUFFER LOOP

* Tian double injection: Tv = -v(x)/v(y) with the voltage probe,
* Ti = i(x side)/i(y side) with the current probe.
ac dec 40 1e3 1e9
set vplot = $curplot
let tv0 = -v(rx0)/v(ry0)
let tv1 = -v(rx1)/v(ry1)
alter @vinj0[acmag] = 0
alter @vinj1[acmag] = 0
alter @iinj0[acmag] = 1
alter @iinj1[acmag] = 1
ac dec 40 1e3 1e9
let ti0 = i(vinj0)/(1 - i(vinj0))
let ti1 = i(vinj1)/(1 - i(vinj1))
let t0 = ({$vplot}.tv0*ti0 - 1)/({$vplot}.tv0 + ti0 + 2)
let t1 = ({$vplot}.tv1*ti1 - 1)/({$vplot}.tv1 + ti1 + 2)
let t0db = db(t0)
let t1db = db(t1)
let t0ph = 180/pi*cph(t0)
let t1ph = 180/pi*cph(t1)
meas ac fu0 when t0db=0 fall=1
meas ac fu1 when t1db=0 fall=1
meas ac ph0 find t0ph at=fu0
meas ac ph1 find t1ph at=fu1
meas ac dc0 find t0db at=1e3
let pm0 = 180 + ph0
let pm1 = 180 + ph1
echo "loop_dc_db = $&dc0"
echo "ugf_noload_hz = $&fu0"
echo "vcm loop without load: pm_deg below"
echo "pm_deg = $&pm0"
echo "ugf_load_hz = $&fu1"
echo "vcm loop with 10 pF and 2 uA: pm_deg below"
echo "pm_deg = $&pm1"

alter @iinj0[acmag] = 0
alter @iinj1[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1e3 1e8
let zmag = mag(v(rvcm))
meas ac zout find zmag at=1e6
echo "zout_1mhz_ohm = $&zout"

tran 1u 300u
meas tran vcmv avg v(rvcm) from=250u to=300u
meas tran vrefv avg v(rvref) from=250u to=300u
meas tran iddr avg i(vddr) from=250u to=300u
let iddr_ua = -iddr*1e6
echo "vcm_v = $&vcmv"
echo "vref_v = $&vrefv"
echo "refs_idd_ua = $&iddr_ua"
.endc
.end
