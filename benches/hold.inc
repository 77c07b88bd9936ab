* =============================================================================
* hold.inc   Hold sources trimmed onto the settled node voltages
* =============================================================================
* Control code, included where a held operating point is needed. It reads the
* targets want_sp, want_sn and want_cm from plot $settled and the node names
* from net_sp, net_sn and net_cm; with the variable replica set, also want_rp
* and net_rp. It ends on the held operating point as the current plot.

* Junction leakage flows through the 1 Gohm holds and would move cmfb by
* millivolts, which the common-mode gain turns into hundreds. Each source is
* therefore corrected, up to eight times, until every node sits within 0.1 uV
* of its target.
setplot $settled
let hsp = want_sp
let hsn = want_sn
let hcm = want_cm
if $?replica
  let hrp = want_rp
end
repeat 8
  alter @vhsp[dc] = hsp
  alter @vhsn[dc] = hsn
  alter @vhcm[dc] = hcm
  if $?replica
    alter @vhrep[dc] = hrp
  end
  op
  set held = $curplot
  let dhsp = {$settled}.want_sp - v($net_sp)
  let dhsn = {$settled}.want_sn - v($net_sn)
  let dhcm = {$settled}.want_cm - v($net_cm)
  if $?replica
    let dhrp = {$settled}.want_rp - v($net_rp)
  end
  let miss = max(max(abs(dhsp), abs(dhsn)), abs(dhcm))
  if $?replica
    let miss = max(miss, abs(dhrp))
  end
  setplot $settled
  let hsp = hsp + {$held}.dhsp
  let hsn = hsn + {$held}.dhsn
  let hcm = hcm + {$held}.dhcm
  if $?replica
    let hrp = hrp + {$held}.dhrp
  end
  let met = {$held}.miss lt 1e-7
  if met
    break
  end
end
alter @vhsp[dc] = hsp
alter @vhsn[dc] = hsn
alter @vhcm[dc] = hcm
if $?replica
  alter @vhrep[dc] = hrp
end
op
