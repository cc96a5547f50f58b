* Gatesplit PA driver, 755 to 928 MHz
.include balun_in.sp
.include predriver.sp
.include power_cell.sp
.include balun_out.sp
.include bias_ref.sp
.include cg_bias.sp

.subckt pa_driver RFIN RFIN_GND RFOUT RFOUT_GND VDD VDDPA VSS EN TIE

* signal path
xbin RFIN RFIN_GND pdct pdgp pdgn VSS balun_in
xpd pdgp pdgn pcgp pcgn pdct VDD VSS ibpd ibcas predriver
xpc pcgp pcgn drp drn vcg1 vcg2 ibcs icomp VSS power_cell
xbout drp drn VDDPA RFOUT RFOUT_GND VSS balun_out

* bias
xbias VDD VSS EN ibpd ibcs icomp ibcas bias_ref
xcg VDD VSS EN TIE vcg1 vcg2 cg_bias

* supply decoupling
* 40 pF on VDD behind 5 ohm, near sqrt(L/C) for the 1 nH bond wire
xrdvdd VDD dvdd VSS rppd w=40u l=0.5u
xcdvdd1 dvdd VSS cap_cmim w=73u l=73u
xcdvdd2 dvdd VSS cap_cmim w=73u l=73u
xcdvdd3 dvdd VSS cap_cmim w=73u l=73u
xcdvdd4 dvdd VSS cap_cmim w=73u l=73u
xcdvdd5 dvdd VSS cap_cmim w=73u l=73u
* 100 pF on VDDPA behind 3 ohm, near sqrt(L/C) for the 1 nH bond wire
xrdvddpa VDDPA dvddpa VSS rppd w=60u l=0.4u
xcdvddpa1 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa2 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa3 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa4 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa5 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa6 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa7 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa8 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa9 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa10 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa11 dvddpa VSS cap_cmim w=74.5u l=74.5u
xcdvddpa12 dvddpa VSS cap_cmim w=74.5u l=74.5u

* estimated wire loads
xcwdrp drp VSS cparasitic c=80f
xcwdrn drn VSS cparasitic c=80f
xcwpcgp pcgp VSS cparasitic c=40f
xcwpcgn pcgn VSS cparasitic c=40f
xcwpdgp pdgp VSS cparasitic c=30f
xcwpdgn pdgn VSS cparasitic c=30f
xcwvcg1 vcg1 VSS cparasitic c=40f
xcwvcg2 vcg2 VSS cparasitic c=40f
xcwibpd ibpd VSS cparasitic c=30f
xcwibcs ibcs VSS cparasitic c=30f
xcwicomp icomp VSS cparasitic c=30f
xcwibcas ibcas VSS cparasitic c=30f
.ends pa_driver
