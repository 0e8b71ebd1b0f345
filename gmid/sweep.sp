* gm/ID sweep of one device at one length and corner
.lib @LIB@ @CORNER@

* BIAS
Vd d 0 0
Vg g 0 0
XM1 d g 0 0 sky130_fd_pr__@DEVICE@ w=10 l=@LENGTH@ ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save @m.xm1.msky130_fd_pr__@DEVICE@[id] @m.xm1.msky130_fd_pr__@DEVICE@[gm] @m.xm1.msky130_fd_pr__@DEVICE@[gds] @m.xm1.msky130_fd_pr__@DEVICE@[cgg]
foreach vds @VDS@
  alter Vd dc = $vds
  dc Vg 0 @VGS_END@ @VGS_STEP@
  wrdata @OUT@_vds$vds @m.xm1.msky130_fd_pr__@DEVICE@[id] @m.xm1.msky130_fd_pr__@DEVICE@[gm] @m.xm1.msky130_fd_pr__@DEVICE@[gds] @m.xm1.msky130_fd_pr__@DEVICE@[cgg]
end
.endc
.end
