* control levels and reference current of the awake macro, as the sequencer
* and the radio hold them after READY, in high gain unless the deck sets
* low_gain_mode to 1
.subckt awake_controls vdd iref bias_en bias_en_b fast_charge fast_charge_b low_gain
vbias_en bias_en 0 {vdd_ao}
vbias_en_b bias_en_b 0 0
vfast_charge fast_charge 0 0
vfast_charge_b fast_charge_b 0 {vdd_ao}
vlow_gain low_gain 0 {vdd_ao*low_gain_mode}
ireference vdd iref 400u
.ends
