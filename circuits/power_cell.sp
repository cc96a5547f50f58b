* Split-cascode power cell with class-AB replica bias
.subckt power_cell INP INN OUTP OUTN VCG1 VCG2 IBCS VSS

* common source
* 639 um for 13.4 dB from gate to drain at 6.7 mA (13.5 dB budget)
xm1 csdp INP VSS VSS sg13_hv_nmos w=639u l=0.45u ng=90
* 639 um for 13.4 dB from gate to drain at 6.7 mA (13.5 dB budget)
xm2 csdn INN VSS VSS sg13_hv_nmos w=639u l=0.45u ng=90

* common gate, high bias
* 480 um, CG1 + CG2 at 1.5x the CS, carries the idle current
xm3 OUTP VCG1 csdp VSS sg13_hv_nmos w=480u l=0.6u ng=48
* 480 um, CG1 + CG2 at 1.5x the CS, carries the idle current
xm4 OUTN VCG1 csdn VSS sg13_hv_nmos w=480u l=0.6u ng=48

* common gate, low bias
* 480 um, same as CG1, turns on near the current peak
xm5 OUTP VCG2 csdp VSS sg13_hv_nmos w=480u l=0.6u ng=48
* 480 um, same as CG1, turns on near the current peak
xm6 OUTN VCG2 csdn VSS sg13_hv_nmos w=480u l=0.6u ng=48

* replica bias
* 1/43 of the CS, so 140 uA sets 6.7 mA per side. A wider replica (less idle
* current) raises the band-edge P1dB at ss_hot but adds AM-PM and peak Vds at ff_cold.
xmb IBCS IBCS VSS VSS sg13_hv_nmos w=15u l=0.45u ng=2
* 2 pF holds the replica gate quiet against even-order gate current
xcb IBCS VSS cap_cmim w=36.5u l=36.5u
* 1.5 kohm against about 7 pF gives near 10 ns
xrbp IBCS INP VSS rppd w=1u l=5.6u
* 1.5 kohm against about 7 pF gives near 10 ns
xrbn IBCS INN VSS rppd w=1u l=5.6u

* wire loads
xcw1 csdp VSS cparasitic c=30f
xcw2 csdn VSS cparasitic c=30f
xcw3 OUTP VSS cparasitic c=50f
xcw4 OUTN VSS cparasitic c=50f
.ends power_cell
