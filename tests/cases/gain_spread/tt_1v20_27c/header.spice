* test input: header of a bench trimmed corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
