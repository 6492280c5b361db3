* ota cmrr: common-mode to differential gain at 10 Hz for the balance-trim codes of a search
.include @HEADER@
.include @NETLIST@

xbias vdd 0 ibias ncas vcmi vcasn vcasp vcmref vocm bias
xota vdd 0 inp inn outp outn vcmc ibias ncas vcasn vcasp t0 t1 t2 t3 t4 t5 t6 ota
xcmfb vdd 0 outp outn vcmc vocm vcmref p1 p2 cmfb

vdd vdd 0 {vdd}
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vp1 p1 0 0
vp2 p2 0 {vdd}

* inputs at vcmi, slow servos hold the outputs at their dc point whatever the mismatch
vdm dm 0 dc 0 ac 0
vcm cm 0 dc 0 ac 1
ep inp 0 vol='v(vcmi) + v(cm) + v(dm)/2 - v(sv)/2'
en inn 0 vol='v(vcmi) + v(cm) - v(dm)/2 + v(sv)/2'
esv svd 0 vol='v(outp) - v(outn)'
rsv svd sv 1e12
csv sv 0 1
ecm cmd 0 vol='v(vcmref) + 20*((v(outp) + v(outn))/2 - v(vocm))'
lcm cmd vcmc 1e9
cl1 outp 0 1p
cl2 outn 0 1p

* starting point for the operating point: the bias seed and the outputs at mid supply
.include bias_seed.spice
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcmc)=0.41

.control
set num_threads=1
op
let supplyvalue = v(vdd)
set supply = "$&supplyvalue"
destroy all
foreach code @CODES@
  let rest = $code
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt0 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt1 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt2 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt3 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt4 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt5 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vt6 dc = $&level
  alter vdm ac = 0
  alter vcm ac = 1
  ac lin 1 10 10
  let acd = v(outp) - v(outn)
  let acd_re = real(acd)
  let acd_im = imag(acd)
  set acdre = "$&acd_re"
  set acdim = "$&acd_im"
  alter vdm ac = 1
  alter vcm ac = 0
  ac lin 1 10 10
  let adm = v(outp) - v(outn)
  let adm_re = real(adm)
  let adm_im = imag(adm)
  echo "sweep code=$code acd_re=$acdre acd_im=$acdim adm_re=$&adm_re adm_im=$&adm_im"
  destroy all
end
.endc
.end
