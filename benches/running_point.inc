* running point of the bias core near the temperature t_ns where an operating point is sought
* (lines fitted at 80 and 103 C, tt); every analysis sets t_ns with alterparam before its reset
.param t_ns=27
.nodeset v(x1.vpb)={vdd-0.900+0.31m*(t_ns-80)} v(x1.vpc)={vdd-1.255-0.83m*(t_ns-80)}
+ v(x1.x1)={1.367-2.33m*(t_ns-80)} v(x1.xbias.vbn)={0.571-1.44m*(t_ns-80)}
+ v(x1.xbias.vnb)={0.683-0.5m*(t_ns-80)} v(x1.xbias.c2)={0.575-1.43m*(t_ns-80)}
+ v(x1.e2)={3.09e-4*(t_ns+273.15)} v(x1.startup)=0.015
