* op_checked: an operating point that cannot leave stale values, included in a .control
* section in place of `op` (the trim search, the dac bench, the drift bench). A failed op may
* leave the previous analysis's plot current, whose values the lines after it would read as
* this trial's: every op must make a new plot, and one that does not ends ngspice with exit
* status 1, so that the run fails and no value of an earlier trial is ever reused.
set prevplot = "$curplot"
op
strcmp same "$curplot" "$prevplot"
if $same = 0
  echo "op_checked: the operating point failed (current plot still $curplot)"
  quit 1
end
