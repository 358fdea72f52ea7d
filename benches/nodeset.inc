* ----------------------------------------------------------------------------
* nodeset.inc   node set of the named nets of brokaw
* ----------------------------------------------------------------------------

* Zero until a bench fills the values from a power-up (nodeset_take.inc) or
* sets them to a known state with alterparam and reset
.param ns_vref=0 ns_xa=0 ns_xb=0 ns_vc=0 ns_ca=0 ns_cb=0 ns_b=0
+ ns_nb=0 ns_ea=0 ns_eb=0 ns_sx=0 ns_cz=0 ns_enb=0

.nodeset v(vref)={ns_vref} v(xdut.xa)={ns_xa} v(xdut.xb)={ns_xb}
+ v(xdut.vc)={ns_vc} v(xdut.ca)={ns_ca} v(xdut.cb)={ns_cb} v(xdut.b)={ns_b}
+ v(xdut.nb)={ns_nb} v(xdut.ea)={ns_ea} v(xdut.eb)={ns_eb} v(xdut.sx)={ns_sx}
+ v(xdut.cz)={ns_cz} v(xdut.enb)={ns_enb}
