* fallback.sp   sg13_hv_nmos with a gate that is connected to nothing
* ----------------------------------------------------------------------------

* models of the typical corner

XM1 D G 0 0 sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1
XQ1 D B 0 0 npn13G2 Nx=1
VD D 0 1
IB 0 B 100n

.control
op
print v(g) i(vd)
.endc

.end
