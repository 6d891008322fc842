* elvore bitcell data-retention voltage

.param vhold = {vdd}
vsupply vdd 0 {vhold}
vpre pre 0 {vhold}
rbl pre bl 10
rblb pre blb 10
vwl wloff 0 0
rwl wloff wl 1k

xcell bl blb wl vdd 0 q qb bitcell

* loop breakers, as in the SNM bench
vforceq fq 0 0
rforceq fq q 1m
vforceqb fqb 0 0
rforceqb fqb qb 1T

.csparam vtop = {vdd}

.control
set num_threads=1
let points = 200
let tolerance = 0.5m

* With f = QB(Q) and g = Q(QB), the cell keeps both lobes when the loop map
* x -> g(f(x)) has an unstable fixed point, so g(f(x)) - x goes negative before it
* goes positive along Q. Trials 0 and 1 check that the corner supply holds and 50 mV
* does not, then 10 bisection steps follow.
let low = 0.05
let high = vtop
let trial = 0
let bistable = 0
while trial lt 12
  if trial eq 0
    let vh = high
  else
    if trial eq 1
      let vh = low
    else
      let vh = (low + high) / 2
    end
  end
  alterparam vhold = $&vh
  reset
  let step = vh / points

  alter rforceq resistance = 1e-3
  alter rforceqb resistance = 1e12
  dc vforceq 0 $&vh $&step
  set forward = $curplot
  let qb_of_q = v(qb)

  alter rforceq resistance = 1e12
  alter rforceqb resistance = 1e-3
  dc vforceqb 0 $&vh $&step
  let q_of_qb = v(q)
  let qb_of_q = {$forward}.qb_of_q

  let count = length(q_of_qb)
  let first_negative = count + 1
  let last_positive = -1
  let i = 0
  while i lt count
    let position = qb_of_q[i] / step
    let j = floor(position)
    if j gt count - 2
      let j = count - 2
    end
    if j lt 0
      let j = 0
    end
    let loop_error = q_of_qb[j] + (position - j) * (q_of_qb[j + 1] - q_of_qb[j]) - i * step
    if loop_error lt -tolerance
      if first_negative gt count
        let first_negative = i
      end
    end
    if loop_error gt tolerance
      let last_positive = i
    end
    let i = i + 1
  end
  let bistable = first_negative lt last_positive

  if trial eq 0
    if bistable eq 0
      echo "Error: the hold butterfly has lost a lobe at the corner supply"
    end
  end
  if trial eq 1
    if bistable eq 1
      echo "Error: the cell still holds at the lowest supply tried"
    end
  end
  if trial gt 1
    if bistable eq 1
      let high = vh
    else
      let low = vh
    end
  end
  destroy all
  let trial = trial + 1
end

let drv_mv = high * 1000
echo "drv_mv = $&drv_mv"

* the run's own accounting, for CI's time table
rusage all
.endc
.end
