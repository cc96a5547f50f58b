* three fingers of one device, drawn both ways round, beside a capacitor and a resistor
.subckt cell D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1p pd=2u as=2p ps=4u w=5u l=0.45u pre_layout=0
X1 S G D VSS sg13_hv_nmos ad=3p pd=6u as=0 ps=0 w=5u l=0.45u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=5u l=0.45u pre_layout=0
X3 D G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.45u pre_layout=0
X4 D S VSS rppd l=11.2u w=1u b=0
C0 D S 1.5e-15
.ends cell
