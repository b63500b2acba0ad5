.control
set vstart = 0.040
set vfine = 0.100
set vend = 0.150
let vs = $vstart
let found = 0
let vprev = 0
let gprev = 0

* 1 mV steps to 100 mV, then 10 mV steps; Re Y interpolated to its zero
while vs < $vend + 1e-6
  alter vsrc dc = $&vs
  op
  let id_core = -i(vsrc)
  let vg_pair = v(xdut.vg)
  let vd_pair = v(outp)
  set id_s = $&id_core
  set vg_s = $&vg_pair
  set vd_s = $&vd_pair
  ac lin 351 250meg 600meg
  let yd = 1/(v(outp)-v(outn))
  let ydi = imag(yd)
  let ydr = real(yd)
  let yt = 1/(v(tref_p)-v(tref_n))
  let yti = imag(yt)
  let ytr = real(yt)
  meas ac fres when ydi=0
  meas ac gres find ydr at=fres
  meas ac gtank find ytr at=fres
  let gnow = gres
  if gnow < 0
    if vs > $vstart
      let vmin = vprev + (vs - vprev)*gprev/(gprev - gnow)
    else
      let vmin = vs
    end
    let found = 1
    let fmin = fres
    let gtk = gtank
    set idmin = $id_s
    set vgmin = $vg_s
    set vdmin = $vd_s
    break
  end
  let vprev = vs
  let gprev = gnow
  if vs < $vfine - 1e-6
    let vs = vs + 0.001
  else
    let vs = vs + 0.010
  end
  destroy all
end

* no start-up in the sweep reports its end, a lower bound
if found = 0
  let vmin = $vend
  echo "vmin: no start-up up to the end of the sweep"
  let fmin = 0
  let gtk = 0
  set idmin = 0
  set vgmin = 0
  set vdmin = 0
end
let vmin_mv = vmin*1000
let fres_mhz = fmin/1e6
let tank_g_ms = gtk*2000
let id_ua = $idmin*1e6
let vg_mv = $vgmin*1000
let vd_mv = $vdmin*1000
echo "vmin_mv = $&vmin_mv"
echo "fres_mhz = $&fres_mhz"
echo "tank_g_ms = $&tank_g_ms"
echo "id_core_ua = $&id_ua"
echo "vg_mv = $&vg_mv"
echo "vdrain_mv = $&vd_mv"

* confirming transient 3 mV above, from rest with the kick
let vconf = vmin + 0.003
alter vsrc dc = $&vconf
tran 25p 600n
let vdiff = v(outp)-v(outn)
meas tran amp_early max vdiff from=2n to=8n
meas tran amp_late max vdiff from=540n to=600n
let growth = amp_late/amp_early
echo "growth = $&growth"
.endc
