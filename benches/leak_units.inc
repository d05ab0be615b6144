* npn13G2 units with collector, base and emitter joined, so that each adds only its
* collector-substrate junction to the net on C
.subckt leak_units C SUB
xq0 C C C SUB npn13G2 Nx=1 selft=0
xq1 C C C SUB npn13G2 Nx=1 selft=0
xq2 C C C SUB npn13G2 Nx=1 selft=0
xq3 C C C SUB npn13G2 Nx=1 selft=0
xq4 C C C SUB npn13G2 Nx=1 selft=0
xq5 C C C SUB npn13G2 Nx=1 selft=0
xq6 C C C SUB npn13G2 Nx=1 selft=0
xq7 C C C SUB npn13G2 Nx=1 selft=0
xq8 C C C SUB npn13G2 Nx=1 selft=0
xq9 C C C SUB npn13G2 Nx=1 selft=0
xq10 C C C SUB npn13G2 Nx=1 selft=0
xq11 C C C SUB npn13G2 Nx=1 selft=0
xq12 C C C SUB npn13G2 Nx=1 selft=0
xq13 C C C SUB npn13G2 Nx=1 selft=0
xq14 C C C SUB npn13G2 Nx=1 selft=0
xq15 C C C SUB npn13G2 Nx=1 selft=0
xq16 C C C SUB npn13G2 Nx=1 selft=0
xq17 C C C SUB npn13G2 Nx=1 selft=0
xq18 C C C SUB npn13G2 Nx=1 selft=0
xq19 C C C SUB npn13G2 Nx=1 selft=0
xq20 C C C SUB npn13G2 Nx=1 selft=0
xq21 C C C SUB npn13G2 Nx=1 selft=0
xq22 C C C SUB npn13G2 Nx=1 selft=0
xq23 C C C SUB npn13G2 Nx=1 selft=0
xq24 C C C SUB npn13G2 Nx=1 selft=0
xq25 C C C SUB npn13G2 Nx=1 selft=0
xq26 C C C SUB npn13G2 Nx=1 selft=0
xq27 C C C SUB npn13G2 Nx=1 selft=0
xq28 C C C SUB npn13G2 Nx=1 selft=0
xq29 C C C SUB npn13G2 Nx=1 selft=0
xq30 C C C SUB npn13G2 Nx=1 selft=0
xq31 C C C SUB npn13G2 Nx=1 selft=0
xq32 C C C SUB npn13G2 Nx=1 selft=0
xq33 C C C SUB npn13G2 Nx=1 selft=0
xq34 C C C SUB npn13G2 Nx=1 selft=0
xq35 C C C SUB npn13G2 Nx=1 selft=0
xq36 C C C SUB npn13G2 Nx=1 selft=0
xq37 C C C SUB npn13G2 Nx=1 selft=0
xq38 C C C SUB npn13G2 Nx=1 selft=0
xq39 C C C SUB npn13G2 Nx=1 selft=0
xq40 C C C SUB npn13G2 Nx=1 selft=0
xq41 C C C SUB npn13G2 Nx=1 selft=0
xq42 C C C SUB npn13G2 Nx=1 selft=0
xq43 C C C SUB npn13G2 Nx=1 selft=0
xq44 C C C SUB npn13G2 Nx=1 selft=0
xq45 C C C SUB npn13G2 Nx=1 selft=0
xq46 C C C SUB npn13G2 Nx=1 selft=0
xq47 C C C SUB npn13G2 Nx=1 selft=0
xq48 C C C SUB npn13G2 Nx=1 selft=0
xq49 C C C SUB npn13G2 Nx=1 selft=0
xq50 C C C SUB npn13G2 Nx=1 selft=0
xq51 C C C SUB npn13G2 Nx=1 selft=0
xq52 C C C SUB npn13G2 Nx=1 selft=0
xq53 C C C SUB npn13G2 Nx=1 selft=0
xq54 C C C SUB npn13G2 Nx=1 selft=0
xq55 C C C SUB npn13G2 Nx=1 selft=0
xq56 C C C SUB npn13G2 Nx=1 selft=0
xq57 C C C SUB npn13G2 Nx=1 selft=0
xq58 C C C SUB npn13G2 Nx=1 selft=0
xq59 C C C SUB npn13G2 Nx=1 selft=0
xq60 C C C SUB npn13G2 Nx=1 selft=0
xq61 C C C SUB npn13G2 Nx=1 selft=0
xq62 C C C SUB npn13G2 Nx=1 selft=0
xq63 C C C SUB npn13G2 Nx=1 selft=0
.ends leak_units
