* stand-in corner header: no kit models, typical operating point
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vref=0.6
