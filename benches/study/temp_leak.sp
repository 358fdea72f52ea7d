* temp_leak.sp   VREF and leakage currents at the hot end
* ----------------------------------------------------------------------------

* Run from this folder after python3 netlists.py CELLS: ngspice -b temp_leak.sp

* Corner, sf_cold or tt
.lib corners.lib tt

* Without KLU. With it, the operating point at -40 C failed as soon as the
* feedback sources Fcomp_ca and Fcomp_cb were in the netlist, even at a
* gain of zero, and converged without them.
.option seed=1
.include netlist/cells_leak.spice

* Zero-volt sources sit in the substrate of QA (Vsub_ca) and QB (Vsub_cb)
* and in the bulk of the MOS devices, grouped by the net of their drain, or
* of their source where the drain is on a supply (Vbulk_NET_n to VSS,
* Vbulk_NET_p to VDD). With leak_comp at 1, each collector gets its own
* substrate current back from VDD.
.param leak_comp=0

xdut VDD VSS EN VREF VREF TRIM0 TRIM1 TRIM2 TRIM3 brokaw
VSS VSS 0 0
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* Untrimmed, code 8
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 {vdd}

* Convergence aid, as in the temp bench
.options rshunt=1e12
.nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 v(xdut.vc)=2.2

.control
* Pass 0 as extracted, pass 1 with the substrate currents of QA and QB fed
* back. The drift is taken against VREF at 25 C, the sweep's own point,
* because a lone operating point at 27 C failed in pass 1.
let vref_extracted = vector(34)
let pass = 0
while pass < 2
  dc temp -40 125 5
  let vref = v(vref)
  let vref_25 = vref[13]
  let drift_ppm = (vecmax(vref) - vecmin(vref))/vref_25/165*1e6
  let rise_mv = (vref[33] - vecmin(vref))*1e3
  let last_step_mv = (vref[33] - vref[32])*1e3
  let coldest = 0
  let warmest = 0
  let k = 0
  while k le 33
    if vref[k] eq vecmin(vref)
      let coldest = -40 + 5*k
    end
    if vref[k] eq vecmax(vref)
      let warmest = -40 + 5*k
    end
    let k = k + 1
  end
  echo "pass $&pass"
  print vref_25 drift_ppm rise_mv last_step_mv coldest warmest

  * VREF less 1.2 V and its fall from pass 0 in mV, substrate currents in nA
  * The solver's gmin of 1e-12 S across each collector-substrate junction
  * carries 1.2 pA a device, which floors the substrate currents below
  * about 60 C.
  if pass eq 0
    let vref_extracted = vref
  end
  echo "temp_c vref_mv fall_mv sub_cb_na sub_ca_na imbalance_na"
  let k = 0
  while k le 33
    let temp_c = -40 + 5*k
    let vref_mv = (vref[k] - 1.2)*1e3
    let fall_mv = (vref_extracted[k] - vref[k])*1e3
    let sub_cb = i(v.xdut.vsub_cb)[k]*1e9
    let sub_ca = i(v.xdut.vsub_ca)[k]*1e9
    let imbalance = sub_cb - sub_ca
    echo "$&temp_c $&vref_mv $&fall_mv $&sub_cb $&sub_ca $&imbalance"
    let k = k + 1
  end

  * MOS bulk currents in pA at 100 C, 120 C and 125 C
  if pass eq 0
    foreach group vref_n vref_p xa_n xa_p xb_n xb_p vc_n vc_p nb_n nb_p sx_n enb_n enb_p t0_n t1_n t2_n t3_n
      let bulk_100 = i(v.xdut.vbulk_$group)[28]*1e12
      let bulk_120 = i(v.xdut.vbulk_$group)[32]*1e12
      let bulk_125 = i(v.xdut.vbulk_$group)[33]*1e12
      echo "bulk_$group $&bulk_100 $&bulk_120 $&bulk_125"
    end
  end

  alterparam leak_comp = 1
  reset
  let pass = pass + 1
end
.endc

.end
