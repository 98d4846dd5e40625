* AC run on a checked operating point

* Include this inside a bench's .control section, once for each ac run, with option keepopinfo set
* and ac_sweep (the ac arguments) and ac_run (a label) given. The ac analysis solves its operating
* point again and can land on another DC solution than the bench's op, so the state that it used,
* kept as the plot before the ac plot, must hold VOUT within 2% of VTARGET, or meet the condition in
* op_check, which applies to this run only. A run that misses is tried once more from source
* stepping, and stops ngspice with exit status 1 if it misses again.

* refuse a run whose operating point is not kept
if $?keepopinfo eq 0
  echo "$ac_run: option keepopinfo is not set, so the ac run's operating point cannot be checked"
  quit 1
end
if $?op_check eq 0
  set op_check = "abs(v(vout) / v(vtarget) - 1) lt 0.02"
end

* run the analysis and check its operating point
* An ac run whose operating point fails makes no plot at all, and the plot before the current one is
* then an older operating point, so the plot name is compared first.
set ac_before = $curplot
ac $ac_sweep
set ac_state = missed
strcmp ac_same $curplot $ac_before
if $ac_same ne 0
  setplot previous
  echo "$ac_run: ac operating point, VOUT $&v(vout) V, VTARGET $&v(vtarget) V"
  let op_good = 0
  let op_good = $op_check
  if op_good ne 0
    set ac_state = good
  end
  setplot next
end

* retry from source stepping
strcmp ac_missed $ac_state missed
if $ac_missed eq 0
  echo "$ac_run: operating point missed, retrying from source stepping"
  option gminsteps=0
  set ac_before = $curplot
  ac $ac_sweep
  option gminsteps=1
  strcmp ac_same $curplot $ac_before
  if $ac_same ne 0
    setplot previous
    echo "$ac_run: ac operating point, VOUT $&v(vout) V, VTARGET $&v(vtarget) V"
    let op_good = 0
    let op_good = $op_check
    if op_good ne 0
      set ac_state = good
    end
    setplot next
  end
end

* stop a run that missed twice
strcmp ac_missed $ac_state missed
if $ac_missed eq 0
  echo "$ac_run: the ac run's operating point fails its check, so the run is void"
  quit 1
end
unset op_check
