* Trim search on operating points, shared by the linear benches chain, bw and hd3 (and the
* margins bench). Stage k is instance xsK of coded_stage (benches/coded_stage.inc), with trim
* sources v.xsK.vc0 to vc5 and outputs okp, okn. For each stage in $stages, in order, MSB first:
* set the bit, and clear it again if the stage's output is still positive (as the SAR does).
* Every op is benches/op_checked.inc: a failed operating point fails the run, and no bit is
* ever decided on an earlier trial's values.
* Aid: the search's ops run with rshunt = 1 GOhm (1 nA a volt from every node to ground, a
* thousandth of the trim's 2 uA step at dp; the configuration's own is 1 TOhm): a trial of the
* margins bench with mismatch (slow -20 C, seed 4: stage 1, bit 4) failed gmin and source
* stepping and the transient op with 1 TOhm, and converged with 1 GOhm, while the nominal
* slow -20 C run gave the same margins within 0.01 mV (method=gear with reltol=1e-4 mended
* that trial but then failed the nominal run's last op). The search puts 1 TOhm back for the
* analyses after it.
.control
option rshunt=1e9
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
option rshunt=1e12
.endc
