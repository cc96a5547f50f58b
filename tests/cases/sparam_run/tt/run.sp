* run at tt, 3.3 V, 27 C
.end
