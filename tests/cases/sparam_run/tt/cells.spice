* The cells of bench sparam
* power_cell, extracted by the project
* power_cell
.subckt power_cell INP INN OUTP OUTN VCG1 VCG2 IBCS ICOMP VSS
.ends power_cell
* balun_in
.subckt balun_in RFIN RFIN_GND CT OUTP OUTN VSS
.ends balun_in
