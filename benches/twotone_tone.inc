* Available power of each tone of the two-tone bench; make twotone writes its own into its copy
.param tone_dbm=-22.3
