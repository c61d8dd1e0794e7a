* run at ss, 1.6 V, 85 C, res high, cap high
.param vdd=1.6
