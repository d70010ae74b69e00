* sign-off header stand-in without kit models
.option seed=17
.temp -40
.param vdd=1.08
