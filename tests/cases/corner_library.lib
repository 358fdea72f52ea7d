* corner_library.lib   corner sections, twins, statistics and a nested load
* ----------------------------------------------------------------------------

.LIB x_typ
.param x_scale = 1.0
.ENDL x_typ

.LIB x_typ_mismatch
.param x_scale = 1.0
.ENDL x_typ_mismatch

.lib x_typ_stat
.param x_scale = 1.0
.endl x_typ_stat

* No mismatch twin, so no corner can name it
.LIB x_fast
.param x_scale = 1.1
.ENDL x_fast

.lib x_slow    ; trailing comment
.lib corner_other.lib x_deep
.endl x_slow

.LIB x_slow_mismatch
+ 
.param x_scale = 0.9
.ENDL x_slow_mismatch

* .lib x_commented
.LIB y_typ
.ENDL y_typ
.LIB y_typ_mismatch
.ENDL y_typ_mismatch
