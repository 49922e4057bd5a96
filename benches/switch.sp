hulrx fast-charge switch resistance over the passed voltage

.include ../circuits/fast_charge_switch.sp

.param vdd=1.8 vdd_ao=1.8

vvdd vdd 0 {vdd}
vfast_charge fast_charge 0 {vdd_ao}
vfast_charge_b fast_charge_b 0 0

xs_fc iref rfg fast_charge fast_charge_b vdd 0 fast_charge_switch

* both ends at the passed voltage, iref 1 mV above rfg
vpass rfg 0 0
vstep iref rfg 1m

.control
dc vpass 0 1 0.01
let resistance = 1m / abs(i(vstep))
let s_fc_max_ohm = vecmax(resistance)
echo "s_fc_max_ohm = $&s_fc_max_ohm"
.endc

.end
