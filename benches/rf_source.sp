* 50 ohm source at 290 K and the off-chip lg
.subckt rf_source emf plane rfin
* ngspice counts a device's own temp from tnom (27 C), so -10.15 holds the
* resistor at 290 K whatever the corner's temperature
rsource emf plane 50 temp=-10.15
xlg plane rfin coil l=6.9n q=30
.ends
