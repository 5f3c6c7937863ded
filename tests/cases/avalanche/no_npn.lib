.model pnpC_mod pnp
+ level = 1
+ is = 1e-16
