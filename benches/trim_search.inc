* Trim search on operating points, shared by the linear benches chain, bw and hd3 (and the
* margins bench). Stage k is instance xsK of coded_stage (benches/coded_stage.inc), with trim
* sources v.xsK.vc0 to vc5 and outputs okp, okn. For each stage in $stages, in order, MSB first:
* set the bit, and clear it again if the stage's output is still positive (as the SAR does).
* Every op is benches/op_checked.inc: a failed operating point fails the run, and no bit is
* ever decided on an earlier trial's values.
.control
.include $ROOT/benches/op_checked.inc
let vv = v(vsup)
set vhi = "$&vv"
foreach k $stages
  foreach i 5 4 3 2 1 0
    alter v.xs{$k}.vc{$i} dc = $vhi
.include $ROOT/benches/op_checked.inc
    let vo = v(o{$k}p) - v(o{$k}n)
    if vo > 0
      alter v.xs{$k}.vc{$i} dc = 0
    end
  end
end
.include $ROOT/benches/op_checked.inc
.endc
