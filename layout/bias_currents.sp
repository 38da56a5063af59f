bias alone: each reference current against its ratio to IREF, at 10 uA and at 5 uA
* IREF comes from a pmos mirror, as the static benches feed it; each output is loaded as the
* converter loads it: VBN and VBP by the dac core's eight reference sub-units with their cascodes
* on VCN and VCP, IBT IBC IBH IBD by the tia's, comparator's and buffers' bias diodes
.csparam vddc={vdd}

vdd AVDD 0 {vdd}
vref VREF 0 {vdd}
vpd PD 0 0
iset RS 0 10u
xps RS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpo IRS RS VREF VREF sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* zero-volt sources read each current, positive in the direction it flows
vir IRS IREF 0
vbn VBN VBNL 0
vbp VBPL VBP 0
vbt IBT IBTL 0
vbc IBC IBCL 0
vbh IBH IBHL 0
vbd IBD IBDL 0

xbias AVDD 0 IREF PD VBN VBP VCN VCP IBT IBC IBH IBD bias

* dac core: eight nmos reference sub-units into VBN, eight pmos ones out of VBP
xrn0 xn0 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 xn1 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 xn2 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn3 xn3 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn4 xn4 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn5 xn5 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn6 xn6 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn7 xn7 VBNL 0 0 sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn0 VBNL VCN xn0 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn1 VBNL VCN xn1 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn2 VBNL VCN xn2 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn3 VBNL VCN xn3 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn4 VBNL VCN xn4 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn5 VBNL VCN xn5 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn6 VBNL VCN xn6 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcn7 VBNL VCN xn7 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp0 xp0 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp1 xp1 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp2 xp2 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp3 xp3 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp4 xp4 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp5 xp5 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp6 xp6 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp7 xp7 VBPL AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp0 VBPL VCP xp0 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp1 VBPL VCP xp1 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 VBPL VCP xp2 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp3 VBPL VCP xp3 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp4 VBPL VCP xp4 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp5 VBPL VCP xp5 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp6 VBPL VCP xp6 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp7 VBPL VCP xp7 AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* block bias diodes: tia (XMB), comparator (XMB0), the two buffers (XMB0 on XMB1)
xbt IBTL IBTL 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbc IBCL IBCL 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbh0 IBHL IBHL mh 0 sg13_lv_nmos w=5u l=1u ng=5 as=0.95p ad=0.95p ps=7.9u pd=7.9u
xbh1 mh mh 0 0 sg13_lv_nmos w=5u l=4u ng=5 as=0.95p ad=0.95p ps=7.9u pd=7.9u
xbd0 IBDL IBDL md 0 sg13_lv_nmos w=5u l=1u ng=5 as=0.95p ad=0.95p ps=7.9u pd=7.9u
xbd1 md md 0 0 sg13_lv_nmos w=5u l=4u ng=5 as=0.95p ad=0.95p ps=7.9u pd=7.9u

.options method=gear reltol=1e-4
.control
* worst |I/IREF / ratio - 1| of the six outputs: VBN and VBP 0.4 of IREF, the block biases 0.25
let worst = -1
let pass = 0
while pass lt 2
  if pass eq 1
    alter iset dc=5u
  end
  op
  let iref = i(vir)
  let e_vbn = 100*abs(i(vbn)/iref/0.4 - 1)
  let e_vbp = 100*abs(i(vbp)/iref/0.4 - 1)
  let e_ibt = 100*abs(i(vbt)/iref/0.25 - 1)
  let e_ibc = 100*abs(i(vbc)/iref/0.25 - 1)
  let e_ibh = 100*abs(i(vbh)/iref/0.25 - 1)
  let e_ibd = 100*abs(i(vbd)/iref/0.25 - 1)
  let iref_ua = 1e6*iref
  echo "iref $&iref_ua uA, error in percent: vbn $&e_vbn vbp $&e_vbp ibt $&e_ibt ibc $&e_ibc ibh $&e_ibh ibd $&e_ibd"
  foreach e e_vbn e_vbp e_ibt e_ibc e_ibh e_ibd
    if $e gt worst
      let worst = $e
    end
  end
  destroy
  let pass = pass + 1
end
echo "ratio_error_pct = $&worst"
.endc
.end
