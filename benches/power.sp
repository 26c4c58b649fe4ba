hoappg supply power at the nominal code with 1 uA of photocurrent
.include $ROOT/spice/hoappg.sp
.param code=13
.include $ROOT/benches/chain_fixture.sp
Xroutes xchip.tia_out VCM IN OUT xchip.ib_core 0 hoappg_routes
Vdd VDD 0 pwl(0 0 20u {vdd})
Iph IN 0 dc 1u

.control
* The current is read at the end of a transient from a supply ramp, so it is
* that of the state the chain powers up into, never a false operating point.
tran 1u 1.2m uic
meas tran supply_current avg i(Vdd) from=1.1m to=1.2m
meas tran supply avg v(VDD) from=1.1m to=1.2m
meas tran iref_pin avg v(IREF) from=1.1m to=1.2m
meas tran vcm_v avg v(VCM) from=1.1m to=1.2m
let power = 1e6 * (-supply_current * supply + 5e-6 * iref_pin)
let current_ua = -1e6 * supply_current
echo "supply_ua = $&current_ua"
echo "vcm_v = $&vcm_v"
echo "power_uw = $&power"
.endc
.end
