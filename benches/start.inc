* Channel start from a temperature sweep
*
* At slow_cold Newton finds no operating point for the CSA and its servo from
* any guess, and ngspice's transient start ends with in still charging. A DC
* sweep of temperature in 1 C steps from 70 C, where Newton converges, follows
* the working state to the corner's temperature. The bench's transient then
* starts there: its .ic line holds four start nets at the sweep's last point
* during the operating point and lets them go at the first step.
*
* Before this file the bench sets
*   set start_nodes = ( IN CSA_OUT SINK_GATE VRF )
*   set start_needed = 1    (0 once its own guesses gave a working start)
* and, with its own net names, writes its nodesets under .if (start_sweep == 0)
* and under .else
*   .ic v(IN)={start1+start1_lo*1e-5} v(CSA_OUT)={start2+start2_lo*1e-5} ...
* Each value travels as two parameters, since alterparam keeps six digits.
* It reads start_ok: 1 once the sweep reached the corner's temperature with
* csa_out within 10 mV of in, and start_gap_keep, csa_out less in at that point.
* The sweep's tolerance can leave in some microvolts off. The released CSA then
* moves in to its own level and shifts csa_out by about 47 times the error, so
* the bench checks its start and may hold in at the level it found, with
* csa_out start_gap_keep above it, and start again.

.param start_sweep=0
.param start1=0 start1_lo=0 start2=0 start2_lo=0 start3=0 start3_lo=0 start4=0 start4_lo=0

.control
set start_ok = 0
if $start_needed = 1
  * sweep down from 70 C, or from one degree above a corner at 70 C or more
  alterparam start_sweep = 1
  reset
  let start_top = 70
  if $temp >= 70
    let start_top = $temp + 1
  end
  let start_expected = start_top - $temp + 1
  set start_top = "$&start_top"
  set start_expected = "$&start_expected"
  * A point that Newton misses stops the sweep after a 2 ns transient start
  * instead of the default 10 us, so that a failed sweep costs seconds.
  optran 1 1 1 1n 2n 0
  dc temp $start_top $temp -1
  optran 1 1 1 100n 10u 0
  let start_last = length(v($start_nodes[1])) - 1
  let start_points = start_last + 1
  let start_gap_mv = abs(v($start_nodes[2])[start_last] - v($start_nodes[1])[start_last])*1e3
  echo "start: temperature sweep of $&start_points points, csa_out $&start_gap_mv mV from in"

  * hand the last point to the .ic line
  if start_points = $start_expected and start_gap_mv < 10
    set start_ok = 1
    let start_gap = v($start_nodes[2])[start_last] - v($start_nodes[1])[start_last]
    set start_gap_keep = "$&start_gap"
    let start_value = v($start_nodes[1])[start_last]
    let start_hi = floor(start_value*1e5)/1e5
    let start_lo = (start_value - start_hi)*1e5
    alterparam start1 = $&start_hi
    alterparam start1_lo = $&start_lo
    let start_value = v($start_nodes[2])[start_last]
    let start_hi = floor(start_value*1e5)/1e5
    let start_lo = (start_value - start_hi)*1e5
    alterparam start2 = $&start_hi
    alterparam start2_lo = $&start_lo
    let start_value = v($start_nodes[3])[start_last]
    let start_hi = floor(start_value*1e5)/1e5
    let start_lo = (start_value - start_hi)*1e5
    alterparam start3 = $&start_hi
    alterparam start3_lo = $&start_lo
    let start_value = v($start_nodes[4])[start_last]
    let start_hi = floor(start_value*1e5)/1e5
    let start_lo = (start_value - start_hi)*1e5
    alterparam start4 = $&start_hi
    alterparam start4_lo = $&start_lo
    reset
  else
    echo "start: the sweep did not reach a working channel"
  end
end
.endc
