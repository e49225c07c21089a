* threshold search with the code held, included inside a .control block
* The deck provides .param stair_start and stair_step, a staircase worth stair_start + k * stair_step
* in clock cycle k (rising edge at k * 10 ns + 5 ns), and the node q. Cycle 0 only settles the
* circuit and is not read. Set thr_center (V) and thr_tmax before the include; thr_value (V) and
* thr_found (1 or 0) come back. The coarse window walks 20 mV at a time, four times at most,
* when it sees no crossing. With thr_fine_first set to 1, the fine window is tried about thr_center
* first and the coarse search runs only when that window misses.

set thr_found = 0

* fine window about the guess
if $thr_fine_first eq 1
  let thr_tmp = $thr_center - 1m - 0.05m
  alterparam stair_start = $&thr_tmp
  alterparam stair_step = 0.05m
  reset
  tran 500p 425n 0 $thr_tmax
  linearize v(q) v(vdd)
  let thr_half = 0.5 * mean(v(vdd))
  let thr_k = 1
  let thr_first = -1
  while thr_k le 41
    let thr_index = 20 * thr_k + 19
    let thr_q = v(q)[$&thr_index]
    if thr_q gt thr_half
      if thr_first lt 0
        let thr_first = thr_k
      end
    end
    let thr_k = thr_k + 1
  end
  set thr_seen = "$&thr_first"
  destroy all
  if $thr_seen gt 1
    let thr_tmp = $thr_center - 1m + ($thr_seen - 1.5) * 0.05m
    set thr_value = "$&thr_tmp"
    set thr_found = 1
  end
end

* coarse, 41 steps of 0.5 mV
if $thr_found eq 0
let thr_tmp = $thr_center - 10m
set thr_start = "$&thr_tmp"
set thr_try = 0
set thr_cross = 0
while $thr_try lt 5
  let thr_tmp = $thr_start - 0.5m
  alterparam stair_start = $&thr_tmp
  alterparam stair_step = 0.5m
  reset
  tran 500p 425n 0 $thr_tmax
  linearize v(q) v(vdd)
  let thr_half = 0.5 * mean(v(vdd))
  let thr_k = 1
  let thr_first = -1
  while thr_k le 41
    let thr_index = 20 * thr_k + 19
    let thr_q = v(q)[$&thr_index]
    if thr_q gt thr_half
      if thr_first lt 0
        let thr_first = thr_k
      end
    end
    let thr_k = thr_k + 1
  end
  set thr_seen = "$&thr_first"
  destroy all
  if $thr_seen gt 1
    set thr_cross = $thr_seen
    break
  end
  if $thr_seen eq 1
    let thr_tmp = $thr_start - 20m
  else
    let thr_tmp = $thr_start + 20m
  end
  set thr_start = "$&thr_tmp"
  let thr_tmp = $thr_try + 1
  set thr_try = "$&thr_tmp"
end

* fine, 41 steps of 0.05 mV about the middle of the coarse step that flipped
if $thr_cross gt 0
  let thr_tmp = $thr_start + ($thr_cross - 1.5) * 0.5m - 1m
  set thr_start = "$&thr_tmp"
  let thr_tmp = $thr_start - 0.05m
  alterparam stair_start = $&thr_tmp
  alterparam stair_step = 0.05m
  reset
  tran 500p 425n 0 $thr_tmax
  linearize v(q) v(vdd)
  let thr_half = 0.5 * mean(v(vdd))
  let thr_k = 1
  let thr_first = -1
  while thr_k le 41
    let thr_index = 20 * thr_k + 19
    let thr_q = v(q)[$&thr_index]
    if thr_q gt thr_half
      if thr_first lt 0
        let thr_first = thr_k
      end
    end
    let thr_k = thr_k + 1
  end
  set thr_seen = "$&thr_first"
  destroy all
  if $thr_seen gt 1
    let thr_tmp = $thr_start + ($thr_seen - 1.5) * 0.05m
    set thr_value = "$&thr_tmp"
    set thr_found = 1
  end
end
end
