* toy parameters and options only
.param toy_vth=0.4
.option scale=1.0u
