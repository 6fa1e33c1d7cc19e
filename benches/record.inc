* ============================================================================
* record.inc   Recorded vectors of the DRAC benches
* ============================================================================

* Included at the end of a bench, after its own control block has set
* `outfile` and run the transient.

.save v(vcas_reference) v(vrail_reference) v(xdut.vrail) v(rf_out) v(vdd_pa) i(vpa) v(vdd) i(vdr) v(vbias) i(vb) v(xdut.vcas)
+ v(xdut.drain) v(xdut.xcore.xarray.xb0.mid) v(xdut.xcore.xarray.xb1.mid)
+ v(xdut.xcore.xarray.xb2.mid) v(xdut.xcore.xarray.xb3.mid)
+ v(xdut.xcore.xarray.xb4.mid) v(xdut.xcore.xarray.xb5.mid)
+ v(xdut.xcore.xarray.xb6.mid) v(xdut.xcore.xarray.xb7.mid)
+ v(xdut.xcore.xarray.xb8.mid) v(xdut.xcore.xarray.xb9.mid)
+ v(xdut.xcore.xarray.xb10.mid) v(xdut.xcore.xarray.xb11.mid)
+ v(xdut.xcore.xarray.xb12.mid) v(xdut.xcore.xarray.xb13.mid)
+ v(xdut.xcore.xarray.xb14.mid) v(xdut.xcore.xarray.xb15.mid)
+ v(xdut.xcore.xarray.xb16.mid) v(xdut.xcore.xarray.xb17.mid)
+ v(xdut.xcore.xarray.xb18.mid) v(xdut.xcore.xarray.xb19.mid) v(xdut.xcore.g0)
+ v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4)
+ v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7) v(xdut.xcore.g8)
+ v(xdut.xcore.g9) v(xdut.xcore.g10) v(xdut.xcore.g11) v(xdut.xcore.g12)
+ v(xdut.xcore.g13) v(xdut.xcore.g14) v(xdut.xcore.g15) v(xdut.xcore.g16)
+ v(xdut.xcore.g17) v(xdut.xcore.g18) v(xdut.xcore.g19)
+ v(xdut.xcore.xarray.xb14b.mid) v(xdut.xcore.xarray.xb18b.mid) v(xdut.xcore.xarray.xb19b.mid) v(xdut.xcore.xarray.xb19c.mid) v(xdut.xcore.xarray.xb19d.mid)

.control
set wr_singlescale
set wr_vecnames
let out  = v(rf_out)
let vpa  = v(vdd_pa)
let ipa  = -i(vpa)
let vdd  = v(vdd)
let idd  = -i(vdr)
let vb   = v(vbias)
let ib   = -i(vb)
let vcas = v(xdut.vcas)
let vcas_target = v(vcas_reference)
let vrail = v(xdut.vrail)
let drain = v(xdut.drain)
let mid0 = v(xdut.xcore.xarray.xb0.mid)
let mid1 = v(xdut.xcore.xarray.xb1.mid)
let mid2 = v(xdut.xcore.xarray.xb2.mid)
let mid3 = v(xdut.xcore.xarray.xb3.mid)
let mid4 = v(xdut.xcore.xarray.xb4.mid)
let mid5 = v(xdut.xcore.xarray.xb5.mid)
let mid6 = v(xdut.xcore.xarray.xb6.mid)
let mid7 = v(xdut.xcore.xarray.xb7.mid)
let mid8 = v(xdut.xcore.xarray.xb8.mid)
let mid9 = v(xdut.xcore.xarray.xb9.mid)
let mid10 = v(xdut.xcore.xarray.xb10.mid)
let mid11 = v(xdut.xcore.xarray.xb11.mid)
let mid12 = v(xdut.xcore.xarray.xb12.mid)
let mid13 = v(xdut.xcore.xarray.xb13.mid)
let mid14 = v(xdut.xcore.xarray.xb14.mid)
let mid15 = v(xdut.xcore.xarray.xb15.mid)
let mid16 = v(xdut.xcore.xarray.xb16.mid)
let mid17 = v(xdut.xcore.xarray.xb17.mid)
let mid18 = v(xdut.xcore.xarray.xb18.mid)
let mid19 = v(xdut.xcore.xarray.xb19.mid)
let mid14b = v(xdut.xcore.xarray.xb14b.mid)
let mid18b = v(xdut.xcore.xarray.xb18b.mid)
let mid19b = v(xdut.xcore.xarray.xb19b.mid)
let mid19c = v(xdut.xcore.xarray.xb19c.mid)
let mid19d = v(xdut.xcore.xarray.xb19d.mid)
let g0 = v(xdut.xcore.g0)
let g1 = v(xdut.xcore.g1)
let g2 = v(xdut.xcore.g2)
let g3 = v(xdut.xcore.g3)
let g4 = v(xdut.xcore.g4)
let g5 = v(xdut.xcore.g5)
let g6 = v(xdut.xcore.g6)
let g7 = v(xdut.xcore.g7)
let g8 = v(xdut.xcore.g8)
let g9 = v(xdut.xcore.g9)
let g10 = v(xdut.xcore.g10)
let g11 = v(xdut.xcore.g11)
let g12 = v(xdut.xcore.g12)
let g13 = v(xdut.xcore.g13)
let g14 = v(xdut.xcore.g14)
let g15 = v(xdut.xcore.g15)
let g16 = v(xdut.xcore.g16)
let g17 = v(xdut.xcore.g17)
let g18 = v(xdut.xcore.g18)
let g19 = v(xdut.xcore.g19)
wrdata $outfile out vpa ipa vdd idd vb ib vcas vcas_target vrail vrail_reference drain mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16 mid17 mid18 mid19 mid14b mid18b mid19b mid19c mid19d g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
.endc
