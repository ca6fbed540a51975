* mosilo top levels

* core with the feedback and pass-gate nets brought out
* The loop bench breaks FB_DIV/FB_AMP and G_AMP/G_PASS with its probes; every loop runs through G.
.subckt mosilo_core VIN VSS VREF VOUT FB_DIV FB_AMP G_AMP G_PASS TRIM0 TRIM1 TRIM2 TRIM3
xbias VIN VSS VBP VBN mosilo_bias
xamplifier VIN VSS VREF FB_AMP G_AMP G_PASS VOUT VBP mosilo_ea
xpass VIN G_PASS VOUT mosilo_pass
xdivider VOUT FB_DIV VSS VIN TRIM0 TRIM1 TRIM2 TRIM3 mosilo_divider
.ends mosilo_core

* regulator
.subckt mosilo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN VSS VREF VOUT FB FB G G TRIM0 TRIM1 TRIM2 TRIM3 mosilo_core
.ends mosilo
