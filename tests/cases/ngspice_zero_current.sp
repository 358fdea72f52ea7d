* ngspice_zero_current.sp   unbounded ideal loop that settles with no current
* ----------------------------------------------------------------------------

* models of the typical corner
.options itl1=200 itl2=100 itl4=20

* 1:8 pair, R1 and R2 ideal
XQA CA B EA 0 npn13G2 Nx=1
XQB1 CB B EB 0 npn13G2 Nx=1
XQB2 CB B EB 0 npn13G2 Nx=1
XQB3 CB B EB 0 npn13G2 Nx=1
XQB4 CB B EB 0 npn13G2 Nx=1
XQB5 CB B EB 0 npn13G2 Nx=1
XQB6 CB B EB 0 npn13G2 Nx=1
XQB7 CB B EB 0 npn13G2 Nx=1
XQB8 CB B EB 0 npn13G2 Nx=1
R1 EB EA 22k
R2 EA 0 88k

* Collector loads and an unbounded ideal amplifier on B
VDD VDD 0 1.5
RCA VDD CA 100k
RCB VDD CB 100k
ELOOP B 0 CA CB 1e4

.control
op
let vb = v(b)
let ia = (v(vdd) - v(ca))/100k
let ib = (v(vdd) - v(cb))/100k
let dvbe = v(eb) - v(ea)
print vb ia ib dvbe
.endc

.end
