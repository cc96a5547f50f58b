* Output balun, 200 ohm differential drains to 50 ohm
.subckt balun_out INP INN CT OUT GND VSS

* 27.1 nH primary, 8.4 nH secondary: 4:1 step, lowest loss for a flat 200 ohm
xt1 INP INN CT OUT GND VSS xfmr_ct lct=27.1n lw=8.4n k=0.75

* primary tuning
* Across the drains, so the common mode from the centre tap sees only the
* cell's own capacitance and resonates near 3 GHz, clear of the second harmonic.
* 0.67 pF with the cell's 0.46 pF per side tunes the drains to 0.85 GHz
xcpd INP INN cap_cmim w=21u l=21u

* secondary tuning
* 2.68 pF flattens the load across 755 to 928 MHz
xcs OUT GND cap_cmim w=42.2u l=42.2u

* wire loads
xcw1 OUT VSS cparasitic c=20f
.ends balun_out
