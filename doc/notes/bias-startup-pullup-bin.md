# bias: start-up pull-up of 0.42/20 um stopped the slow-corner run

**Bench that missed.** First prototype run of the bias at the slow corner (ss): ngspice stopped with
"Fatal: Pclm = -0.00102272 is not positive" for the start-up pull-up PMOS, W/L = 0.42/20 um.

**Cause.** That geometry falls in a kit model bin whose ss parameters are out of range for BSIM4; the tt and ff
corners ran.

**Fix.** The pull-up is 0.42/4 um (about 2 uA while EN is high, 4 uW), a geometry that runs at every corner.
