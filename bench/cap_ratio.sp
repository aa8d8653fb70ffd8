* cap_ratio: input-to-feedback capacitance ratio of ccia_capnet in each range, from the currents of the sources that hold xp and xn

vsup vdd 0 {vdd}
vvcmi vcmi 0 {vdd/2}
vvrb vrb 0 0
vsettle settle 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* xp and xn held at vcmi, one plate net driven at a time
vxp xp 0 {vdd/2}
vxn xn 0 {vdd/2}
vap ap 0 dc {vdd/2} ac 0
van an 0 dc {vdd/2} ac 0
vfp fp 0 dc {vdd/2} ac 0
vfn fn 0 dc {vdd/2} ac 0

xdut ap an xp xn fp fn hi lo settle vcmi vrb vdd 0 ccia_capnet

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set err = 0
foreach range 1 2 3
  if $range = 1
    set name = hi
    set target = 100
    alter vhi dc = $supply
    alter vlo dc = 0
  end
  if $range = 2
    set name = mid
    set target = 33.333333
    alter vhi dc = 0
    alter vlo dc = 0
  end
  if $range = 3
    set name = lo
    set target = 10
    alter vhi dc = 0
    alter vlo dc = $supply
  end

  alter @vap[acmag] = 1
  ac lin 1 100k 100k
  let cap = imag(i(vxp))/(2*pi*1e5)
  set c_ap = "$&cap"
  alter @vap[acmag] = 0

  alter @van[acmag] = 1
  ac lin 1 100k 100k
  let cap = imag(i(vxn))/(2*pi*1e5)
  set c_an = "$&cap"
  alter @van[acmag] = 0

  alter @vfp[acmag] = 1
  ac lin 1 100k 100k
  let cap = imag(i(vxp))/(2*pi*1e5)
  set c_fp = "$&cap"
  let cap = imag(i(vxn))/(2*pi*1e5)
  set c_xn_fp = "$&cap"
  alter @vfp[acmag] = 0

  alter @vfn[acmag] = 1
  ac lin 1 100k 100k
  let cap = imag(i(vxn))/(2*pi*1e5)
  set c_fn = "$&cap"
  let cap = imag(i(vxp))/(2*pi*1e5)
  set c_xp_fn = "$&cap"
  alter @vfn[acmag] = 0

  let ratio_p = $c_ap/$c_fp
  let ratio_n = $c_an/$c_fn
  let error_p = 100*abs(ratio_p/$target - 1)
  let error_n = 100*abs(ratio_n/$target - 1)
  if error_p > $err
    set err = "$&error_p"
  end
  if error_n > $err
    set err = "$&error_n"
  end
  let cin = 1e15*$c_ap
  let cfb = 1e15*$c_fp
  let cross_p = 1e15*$c_xp_fn
  let cross_n = 1e15*$c_xn_fp
  echo "ratio_p_$name = $&ratio_p"
  echo "ratio_n_$name = $&ratio_n"
  echo "cin_ff_p_$name = $&cin"
  echo "cfb_ff_p_$name = $&cfb"
  echo "cross_ff_xp_fn_$name = $&cross_p"
  echo "cross_ff_xn_fp_$name = $&cross_n"
end
echo "ratio_error_pct = $err"
.endc

.end
