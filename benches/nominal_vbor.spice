* placeholder until the nominal is recorded
.param vbor_nominal = 1
