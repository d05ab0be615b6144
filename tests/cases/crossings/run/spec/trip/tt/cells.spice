* tsd_bias, extracted by the project
.subckt tsd_bias VDD VSS
.ends
* tsd_core, extracted by the project
.subckt tsd_core VDD VSS
.ends
