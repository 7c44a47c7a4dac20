* symmetry_core.sp   Summing-node couplings of a small core
.subckt mdac_core bp0 bn0 vss
c1 sump ck1_b 2.0f
c2 ck1_b sumn 2.5f
c3 sump cfop 5.0f
c4 sumn cfon 5.0f
c5 bp0 sump 2.7f
c6 sumn bn0 2.7f
c7 xota_foldp sump 1.0f
c8 sumn xota_foldn 1.1f
c9 sump vss 10f
.ends mdac_core
