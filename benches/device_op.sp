* native device at VGS = VDS, two lengths; included after a corner's .lib and .temp
vd d 0 0.055
xshort d d 0 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlong d d 0 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
foreach vds 0.055 0.075 0.15
  alter vd dc = $vds
  op
  let v_mv = $vds*1000
  let id_s = @m.xshort.msky130_fd_pr__nfet_03v3_nvt[id]*1e6
  let gm_s = @m.xshort.msky130_fd_pr__nfet_03v3_nvt[gm]*1e6
  let gds_s = @m.xshort.msky130_fd_pr__nfet_03v3_nvt[gds]*1e6
  let vth_s = @m.xshort.msky130_fd_pr__nfet_03v3_nvt[vth]*1e3
  let id_l = @m.xlong.msky130_fd_pr__nfet_03v3_nvt[id]*1e6
  let gm_l = @m.xlong.msky130_fd_pr__nfet_03v3_nvt[gm]*1e6
  let gds_l = @m.xlong.msky130_fd_pr__nfet_03v3_nvt[gds]*1e6
  let vth_l = @m.xlong.msky130_fd_pr__nfet_03v3_nvt[vth]*1e3
  echo "l_um=0.5 v_mv=$&v_mv vth_mv=$&vth_s id_ua=$&id_s gm_us=$&gm_s gds_us=$&gds_s"
  echo "l_um=0.65 v_mv=$&v_mv vth_mv=$&vth_l id_ua=$&id_l gm_us=$&gm_l gds_us=$&gds_l"
end
.endc
.end
