* bamvane thermal-shutdown macro, top level
.subckt tsd_top VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TSD_N
xbias VDD VSS EN VPB VPC STARTUP E2 X1 tsd_bias
xcore VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VPB VPC STARTUP E2
+ TSD_N X1 tsd_core
* wire estimates, bias lines across the macro
xcw_vpb VPB VDD cparasitic c=20f
xcw_vpc VPC VDD cparasitic c=20f
xcw_e2 E2 VSS cparasitic c=20f
xcw_x1 X1 VSS cparasitic c=20f
.ends tsd_top
