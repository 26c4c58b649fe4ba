core_ac: band-pass core alone at code 13, TIN to OUT, with OUT loaded by 2 pF and open
.include $ROOT/spice/mcfoa.sp
.include $ROOT/spice/bpcore.sp

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VCM vcm 0 0.45
IB ib 0 5u

* TIA OUTPUT AT VREF + 0.1 V
* VREF comes from a body-tied replica of the W input device at 4 uA.
IREP vdd vref 4u
XREP vref vref vcm vcm sky130_fd_pr__nfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
ETIN tbuf 0 vref 0 1
VTIN tin tbuf DC 0.1 AC 1

* CODE 13
VT0 t0 0 {vdd}
VT1 t1 0 0
VT2 t2 0 {vdd}
VT3 t3 0 {vdd}
VT4 t4 0 0

XCORE tin out vcm ib t0 t1 t2 t3 t4 vdd 0 bpcore
CLOAD out 0 2p

* Start the operating point at the working state of tt, MCFOA nodes
* included. From a partial start, Newton can fail at the slow corner, and
* gmin stepping can then settle on a false point with W below VSS.
.nodeset v(out)=0.45
.nodeset v(xcore.w)=0.45 v(xcore.x)=0.40 v(xcore.y)=0.89 v(xcore.z)=0.94
.nodeset v(xcore.xa.cw)=0.46 v(xcore.xa.cx)=0.40 v(xcore.xa.do)=1.03 v(xcore.xa.dw)=1.03 v(xcore.xa.dx)=1.09
.nodeset v(xcore.xa.go)=0.83 v(xcore.xa.gw)=0.83 v(xcore.xa.gx)=0.89 v(xcore.xa.ibf)=0.70 v(xcore.xa.kw)=0.96
.nodeset v(xcore.xa.kx)=0.91 v(xcore.xa.nb)=1.01 v(xcore.xa.nbf)=1.01 v(xcore.xa.py)=0.95
.nodeset v(xcore.xa.sn1)=0.25 v(xcore.xa.sn6)=0.25 v(xcore.xa.sp0)=1.70 v(xcore.xa.sp1)=1.70
.nodeset v(xcore.xa.sp2)=1.70 v(xcore.xa.sp6)=1.70 v(xcore.xa.sp8)=1.70
.nodeset v(xcore.xa.xfo.s3)=1.70 v(xcore.xa.xfo.s4)=0.25 v(xcore.xa.xfw.s3)=1.70
.nodeset v(xcore.xa.xfw.s4)=0.25 v(xcore.xa.xfx.s3)=1.70 v(xcore.xa.xfx.s4)=0.25

.control
* Q must not depend on the user's load: the first run has the 2 pF of the
* port limit on OUT, the second has OUT open.
foreach load 2e-12 0
if $load = 0
  alter cload 1e-18
  set sfx = _open
else
  alter cload $load
  set sfx = ""
end
ac dec 1000 20k 500k
let mag = abs(v(out)/v(tin))
let ph = 180/pi*cph(v(out)/v(tin))
let f = real(frequency)
let n = length(mag)

* PEAK
let pk = vecmax(mag)
let i = 0
let ipk = 0
while i < n
  if mag[i] >= pk
    let ipk = i
  end
  let i = i + 1
end

* -3 DB EDGES
* An edge that is not crossed inside the sweep falls back to the sweep end,
* so a broken core still prints figures.
let lim = pk/sqrt(2)
let fl = f[0]
let i = ipk
while i > 0
  if mag[i-1] < lim
    let r = (lim - mag[i-1])/(mag[i] - mag[i-1])
    let fl = f[i-1]*exp(r*ln(f[i]/f[i-1]))
    let i = 0
  else
    let i = i - 1
  end
end
let fh = f[n-1]
let i = ipk
while i < n-1
  if mag[i+1] < lim
    let r = (mag[i] - lim)/(mag[i] - mag[i+1])
    let fh = f[i]*exp(r*ln(f[i+1]/f[i]))
    let i = n
  else
    let i = i + 1
  end
end

let f0 = sqrt(fl*fh)
let q = f0/(fh - fl)
let f0k = f0/1000
let gdb = 20*log10(pk)
let phpk = ph[ipk]
echo "core_f0_khz$sfx = $&f0k"
echo "core_q$sfx = $&q"
echo "core_gain_db$sfx = $&gdb"
echo "core_phase_deg$sfx = $&phpk"
if $load = 0
  let shift = 100*($qload/q - 1)
  echo "core_q_shift_pct = $&shift"
else
  set qload = "$&q"
end
end
.endc
.end
