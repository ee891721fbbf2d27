* LED of the PPG front end, as the pin sees it
.subckt bretrim_led ANODE CATHODE
* Fitted to 2.3 V at 25.6 mA with the 5 ohm series resistance. The junction is
* held at 27 C (instance temp) so that the forward voltage does not follow the
* corner and the 0.7 V headroom case is really run at ss_cold.
LA ANODE A1 2n
DJ A1 K1 bretrim_led_junction temp=27
CJ A1 K1 50p
RS K1 K2 5
LK K2 CATHODE 2n
.model bretrim_led_junction d (is=1.46e-20 n=2.0)
.ends
