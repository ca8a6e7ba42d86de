* op_checked: an operating point that cannot leave stale values, included in a .control
* section in place of `op` (the trim search, the dac bench). A failed op either leaves the
* previous analysis's plot current, whose values the lines after it would read as this
* trial's, or makes an empty plot. Here every op must make a new plot, and one that does not
* stops the run with an ngspice error (a vector no plot holds); an empty plot stops it at the
* first vector read from it. Either error voids the run: no value of an earlier trial is ever
* reused.
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  echo "op_checked: the operating point failed (current plot still $curplot)"
  let stop = v(failed_operating_point)
end
