.LIB hbt_bcs
.param vbic_is = 1.26
.include no_such_hbt_mod.lib
.ENDL hbt_bcs
