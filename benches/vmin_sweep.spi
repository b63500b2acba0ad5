.control
set vstart = 0.040
set vfine = 0.100
set vend = 0.150

* grid of the search: 1 mV steps to 100 mV, then 10 mV steps
* Re Y falls as the rail rises, so the first grid point where it is negative is found by
* steps of 8 points and then halving, and Re Y is interpolated to its zero from the point below.
let nfine = floor(($vfine - $vstart)/0.001 + 0.5)
let nend = nfine + floor(($vend - $vfine)/0.010 + 0.5)
let index = 0
let below = -1
let above = -1
let searching = 1
let vbelow = 0
let gbelow = 0
let vabove = 0
let gabove = 0
let fmin = 0
let gtk = 0

while searching > 0
  if index > nfine
    let vs = $vfine + 0.010*(index - nfine)
  else
    let vs = $vstart + 0.001*index
  end
  alter vsrc dc = $&vs
  op
  let id_core = -i(vsrc)
  let vg_pair = v(xdut.vg)
  let vd_pair = v(outp)
  set id_s = $&id_core
  set vg_s = $&vg_pair
  set vd_s = $&vd_pair

  * resonance on a 10 MHz grid, then on the 1 MHz grid around it
  * resonance where Im Y first changes sign, linear between grid points as meas does;
  * a grid with no resonance in it counts as a point without start-up
  ac lin 36 250meg 600meg
  let yd = 1/(v(outp)-v(outn))
  let ydi = imag(yd)
  let fr = real(frequency)
  let fcoarse = -1
  let k = 1
  while k < length(ydi)
    if ydi[k-1]*ydi[k] <= 0
      if ydi[k-1] <> ydi[k]
        let fcoarse = fr[k-1] + (fr[k] - fr[k-1])*ydi[k-1]/(ydi[k-1] - ydi[k])
        break
      end
    end
    let k = k + 1
  end
  let gnow = 1
  if fcoarse > 0
    let fband = floor(fcoarse/1e6 - 5)*1e6
    let fband_end = fband + 10e6
    ac lin 11 $&fband $&fband_end
    let yd = 1/(v(outp)-v(outn))
    let ydi = imag(yd)
    let ydr = real(yd)
    let yt = 1/(v(tref_p)-v(tref_n))
    let ytr = real(yt)
    let fr = real(frequency)
    let k = 1
    while k < length(ydi)
      if ydi[k-1]*ydi[k] <= 0
        if ydi[k-1] <> ydi[k]
          let x = ydi[k-1]/(ydi[k-1] - ydi[k])
          let fres = fr[k-1] + (fr[k] - fr[k-1])*x
          let gres = ydr[k-1] + (ydr[k] - ydr[k-1])*x
          let gtank = ytr[k-1] + (ytr[k] - ytr[k-1])*x
          let gnow = gres
          break
        end
      end
      let k = k + 1
    end
  end
  if gnow < 0
    let above = index
    let vabove = vs
    let gabove = gnow
    let fmin = fres
    let gtk = gtank
    set idmin = $id_s
    set vgmin = $vg_s
    set vdmin = $vd_s
  else
    let below = index
    let vbelow = vs
    let gbelow = gnow
  end
  destroy all

  if above < 0
    if index > nend - 0.5
      let searching = 0
    else
      if index < nfine - 0.5
        let index = index + 8
        if index > nfine
          let index = nfine
        end
      else
        let index = index + 1
      end
    end
  else
    if above - below < 1.5
      let searching = 0
    else
      let index = floor((above + below)/2)
    end
  end
end

* no start-up in the sweep reports its end, a lower bound
if above < 0
  let vmin = $vend
  echo "vmin: no start-up up to the end of the sweep"
  let fmin = 0
  let gtk = 0
  set idmin = 0
  set vgmin = 0
  set vdmin = 0
else
  if above > 0
    let vmin = vbelow + (vabove - vbelow)*gbelow/(gbelow - gabove)
  else
    let vmin = vabove
  end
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
* no frequency is read, so the step is twice the 40 ps of the frequency benches
let vconf = vmin + 0.003
alter vsrc dc = $&vconf
save v(outp) v(outn)
option klu
option bypass=1
tran 80p 600n 0 80p
let vdiff = v(outp)-v(outn)
meas tran amp_early max vdiff from=2n to=8n
meas tran amp_late max vdiff from=540n to=600n
let growth = amp_late/amp_early
echo "growth = $&growth"
* later control blocks of a deck that includes this file see every node again
save all
.endc
