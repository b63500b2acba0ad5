minimum supply from the ACM relation, beside the simulated one
.include cells/gentle_tank.spice
.include benches/common.spi
.include benches/static_code.spi
.include benches/fine_mid.spi
.param tkick=2n
vsrc src 0 {vcore}

* reference tank alone, for its loss at the operating frequency
xtank_ref tref_p tref_n 0 tank
itank_ref tref_n tref_p dc 0 ac 1

* differential test current across the drains
itest outn outp dc 0 ac 1

* gate nets under both names
* The extraction calls the gates xpair_gp and xpair_gn, the schematic xpair.gp and xpair.gn.
* A 1 Tohm leg on each name makes both nets exist, so their sum reads the gate in either netlist.
rname_gp1 xdut.xcore.xpair_gp 0 1e12
rname_gp2 xdut.xcore.xpair.gp 0 1e12
rname_gn1 xdut.xcore.xpair_gn 0 1e12
rname_gn2 xdut.xcore.xpair.gn 0 1e12

* one pair finger at the pair's own drain and gate voltages
* The extracted core renumbers the pair's fingers, so no @m of the pair exists there. The
* probe has the extraction's finger geometry, and the sweep scales it by the 26 fingers.
eprobe_d probe_d 0 xdut.core_p 0 1
eprobe_g1 probe_g probe_gx xdut.xcore.xpair_gp 0 1
eprobe_g2 probe_gx 0 xdut.xcore.xpair.gp 0 1
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 nf=1
+ ad=1.45 as=1.45 pd=10.29 ps=10.29

* simulated minimum supply and its transient, as the vmin bench finds them
.include benches/vmin_sweep.spi

.control
* relation terms against the rail
* The rows of this bench set code 63, which carries the most switch loss, so the estimate
* is made there. The second pass runs with the met4/met5 straps shorted.
set acm_first = 0.020
set acm_last = 0.100
set acm_fingers = 26
destroy all

foreach acm_table acm.txt acm_nostrap.txt
  echo "vsrc vdrain vgate id gm gmbs gds fres gres k gtank" > $acm_table
  let acm_v = $acm_first
  while acm_v < $acm_last + 1e-6
    alter vsrc dc = $&acm_v
    op
    let acm_vd = v(xdut.core_p)
    let acm_vg = v(probe_g)
    let acm_id = $acm_fingers*@m.xprobe.msky130_fd_pr__nfet_03v3_nvt[id]
    let acm_gm = $acm_fingers*@m.xprobe.msky130_fd_pr__nfet_03v3_nvt[gm]
    let acm_gmbs = $acm_fingers*@m.xprobe.msky130_fd_pr__nfet_03v3_nvt[gmbs]
    let acm_gds = $acm_fingers*@m.xprobe.msky130_fd_pr__nfet_03v3_nvt[gds]
    set acm_op = "$&acm_vd $&acm_vg $&acm_id $&acm_gm $&acm_gmbs $&acm_gds"

    * k is the in-phase part of the gate swing over the opposite drains' swing
    ac lin 201 300meg 500meg
    let yd = 1/(v(outp)-v(outn))
    let ydi = imag(yd)
    let ydr = real(yd)
    let vgate = v(xdut.xcore.xpair_gp)+v(xdut.xcore.xpair.gp)-v(xdut.xcore.xpair_gn)-v(xdut.xcore.xpair.gn)
    let kr = real(vgate/(v(xdut.core_n)-v(xdut.core_p)))
    let ytr = real(1/(v(tref_p)-v(tref_n)))
    meas ac sweep_f when ydi=0
    meas ac sweep_g find ydr at=sweep_f
    meas ac sweep_k find kr at=sweep_f
    meas ac sweep_gt find ytr at=sweep_f
    echo "$&acm_v $acm_op $&sweep_f $&sweep_g $&sweep_k $&sweep_gt" >> $acm_table
    destroy all
    let acm_v = acm_v + 0.001
  end
  alter r.xdut.rstrap_ct = 1e-6
  alter r.xdut.rstrap_p = 1e-6
  alter r.xdut.rstrap_n = 1e-6
end
.endc
.end
