* Output balun, 200 ohm differential drains to 50 ohm
.subckt balun_out INP INN CT OUT GND VSS

* 27.1 nH primary, 8.4 nH secondary: 4:1 step, lowest loss for a flat 200 ohm
xt1 INP INN CT OUT GND VSS xfmr_ct lct=27.1n lw=8.4n k=0.75

* second-harmonic traps
* The centre-tapped winding leaves about j60 ohm of common mode at 2f0, where
* the class-AB current puts 6 to 7 mA per side. A series LC on each drain
* resonates at 1.7 GHz (5 to 30 ohm over 1.51 to 1.86 GHz) and looks like
* 1.2 pF at 0.85 GHz, which takes most of the differential tuning.
* 10 nH, the least that keeps its 0.85 GHz share under the 1.34 pF a side needs
xltp INP trapp VSS ind_q10 l=10n
* 0.88 pF resonates 10 nH at 1.7 GHz
xctp trapp VSS cap_cmim w=24.2u l=24.2u
* Near 3.2 GHz the trap's inductor resonates with the drain's own capacitance,
* and through the CG's Cgd that puts a negative real part on each CG1 gate
* node. 1 kohm across the inductor damps it and lets about 0.1 V of second
* harmonic back onto the drain at P1dB.
xrtp INP trapp VSS rppd w=1u l=3.8u
* the same trap on the other drain
xltn INN trapn VSS ind_q10 l=10n
xctn trapn VSS cap_cmim w=24.2u l=24.2u
xrtn INN trapn VSS rppd w=1u l=3.8u

* secondary tuning
* 2.68 pF flattens the load across 755 to 928 MHz
xcs OUT GND cap_cmim w=42.2u l=42.2u

* wire loads
xcw1 OUT VSS cparasitic c=20f
.ends balun_out
