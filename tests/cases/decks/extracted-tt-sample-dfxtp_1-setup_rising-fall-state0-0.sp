* stela sky130_fd_sc_hd__dfxtp_1 D setup_rising fall_constraint q=1 capture extracted tt
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../extracted/netlists/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.option gmin=1e-12

vvdd vdd 0 1.8
* each ramp reaches its pin through 1 ohm, because an ideal source on the pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 1
vdat dat_source 0 pwl(0 0 1n 0)
rdat dat_source dat 1
xdut clk dat 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cload q 0 0.0005p

.control
set num_threads=1
option reltol=1e-3 abstol=1e-10 method=trap

* points: clock slew, data slew (s); the trailing 0 keeps a one-point row a vector
compose sclk values 1.0000000000000001e-11 1.0000000000000001e-11 1.0000000000000001e-11 0
compose sdat values 1.0000000000000001e-11 1.224745e-10 1.5000000000000002e-09 0
let npoint = 3
let supply = 1.8
let store = 1
let before = 1
let after = 0
let captured = 0
let keep = 0
let hold = 0
let pushout = 1
let fraction = 0.1
let settle = 0.5n
let rail = 0.1
let start = 100
let step0 = 5.0
let maxbracket = 10
let maxbisect = 16
let resolution = 0.25
let agree = 0.25
let maxrelax = 4
let tmax = 1p



* state of the search
let point = 0
let guess = start
let phase = 0
let relaxed = 0
let ckqref = 0
let q90ref = 0
let nrelax = 0
let n = 0
let x = 0
let first = 0
let passend = 0
let failend = 0
let havepass = 0
let havefail = 0
let bracket = 0
let bisect = 0

while point < npoint
  let rc = sclk[point] / 0.6
  let rd = sdat[point] / 0.6

  * offset of this run (ps)

  if phase = 0
    if nrelax = 0
      let relaxed = abs(guess) + 2e12 * max(rc, rd) + 50
    end
    let x = relaxed
  end
  if phase = 1
    let x = 2 * relaxed
  end

  * stored value, and reference runs capture from the opposite value
  let qinit = store
  if phase < 2
    let qinit = 1 - captured
  end

  * timing layout: store edge, data move to its level before the edge, measured edge
  let ts = 0.1n
  let tfall = ts + rc + 1n
  let tb = ts + rc / 2 + 1n
  let offset = x * 1e-12
  let lead = offset
  if hold = 1
    let lead = -offset
  end
  let ca = max(tfall + rc + 0.5n, tb + rd + 0.2n) + rc / 2
  let cb = tb + rd + 0.2n + rd / 2 + lead
  let tc = max(ca, cb)
  let td = tc - lead
  let tstop = max(tc, td) + rc + rd + 3n
  if phase > 1
    let tstop = max(max(tc, td) + q90ref, tc + rc / 2) + settle
  end
  let twin = tstop
  let tstop = tstop + 0.05n

  let c1 = ts + rc
  let c2 = tfall + rc
  let c3 = tc - rc / 2
  let c4 = tc + rc / 2
  alter @vclk[pwl] = [ 0 0 $&ts 0 $&c1 $&supply $&tfall $&supply $&c2 0 $&c3 0 $&c4 $&supply ]
  let v0 = qinit * supply
  let v1 = before * supply
  let v2 = after * supply
  let b1 = tb + rd
  let d1 = td - rd / 2
  let d2 = td + rd / 2
  alter @vdat[pwl] = [ 0 $&v0 $&tb $&v0 $&b1 $&v1 $&d1 $&v1 $&d2 $&v2 ]

  * the run ends on a 10 ps grid, so that tran is given exactly tstop
  let tstop = ceil(tstop / 10p) * 10p
  tran 1p $&tstop 0 $&tmax

  * a run that gives up before twin is run once more, with the gear method and half
  * the step, and one that gives up later still holds every time that is measured
  let reached = time[length(time) - 1]
  if reached < twin
    echo "STELA RETRY reached=$&reached"
    let tretry = tmax / 2
    option method=gear
    tran 1p $&tstop 0 $&tretry
    option method=trap
    let reached = time[length(time) - 1]
    if reached < twin
      echo "STELA ABORT reached=$&reached"
    end
  end
  if (reached >= twin) & (reached < tstop * (1 - 1e-12))
    echo "STELA LATE reached=$&reached"
  end

  * judge: level at the window end first, edges only after a right level
  let mtq = -1
  let mt90 = -1
  let mpeak = -1
  let mlevel = -1
  meas tran mlevel find v(q) at=$&twin
  if mlevel < -0.5
    echo "STELA ABORT point=$&point offset_ps=$&x"
  end
  let level = mlevel
  let right = 0
  if captured = 1
    if level > (1 - rail) * supply
      let right = 1
    end
  else
    if level < rail * supply
      let right = 1
    end
  end
  let judgekeep = keep
  if phase < 2
    let judgekeep = 0
  end
  if right = 1
    if judgekeep = 0
      meas tran mtq when v(q)=0.9 cross=last
      if captured = 1
        meas tran mt90 when v(q)=1.62 cross=last
      else
        meas tran mt90 when v(q)=0.18000000000000002 cross=last
      end
    else
      let from = min(tc, td) - max(rc, rd)
      if captured = 1
        meas tran mpeak min v(q) from=$&from to=$&twin
        if mpeak < (1 - rail) * supply
          let right = 0
        end
      else
        meas tran mpeak max v(q) from=$&from to=$&twin
        if mpeak > rail * supply
          let right = 0
        end
      end
    end
  end
  let ckq = -1
  if mtq > 0
    let ckq = (mtq - tc) * 1e12
  end
  let q90 = -1
  if mt90 > 0
    let q90 = mt90 - tc
  end
  set vx = "$&x"
  set vlevel = "$&level"
  set vckq = "$&ckq"
  set vq90 = "$&q90"
  set vright = "$&right"
  destroy all
  let x = $vx
  let level = $vlevel
  let ckq = $vckq
  let q90 = $vq90
  let right = $vright

  * reference runs, doubling the relaxed offset until two runs agree
  if phase = 0
    let ckqref = ckq
    let q90ref = q90
    if (right = 0) | (ckq < 0)
      let nrelax = nrelax + 1
      if nrelax > maxrelax
        echo "STELA REF point=$&point offset_ps=$&x ckq_ps=nan q90_ps=nan check_ps=nan status=fail"
        echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=noref"
        let point = point + 1
        let nrelax = 0
      else
        let relaxed = 2 * relaxed
      end
    else
      let phase = 1
    end
  else
  if phase = 1
    let same = 0
    if (right = 1) & (ckq > 0)
      if abs(ckq - ckqref) <= agree
        let same = 1
      end
    end
    if same = 1
      let q90print = q90ref * 1e12
      echo "STELA REF point=$&point offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=$&q90print check_ps=$&ckq status=ok"
      let phase = 2
      let n = 0
      let x = guess
      let nrelax = 0
    else
      let nrelax = nrelax + 1
      if nrelax > maxrelax
        echo "STELA REF point=$&point offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=nan check_ps=$&ckq status=fail"
        echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=noref"
        let point = point + 1
        let nrelax = 0
        let phase = 0
      else
        let relaxed = 2 * relaxed
        let phase = 0
      end
    end
  else

  * trials
  let verdict = right
  if (right = 1) & (pushout = 1) & (keep = 0)
    if (ckq < 0) | (ckq > (1 + fraction) * ckqref)
      let verdict = 0
    end
  end
  set word = fail
  if verdict = 1
    set word = pass
  end
  set ckqword = nan
  if ckq > 0
    set ckqword = "$&ckq"
  end

  set phaseword = bisect
  if phase = 2
    set phaseword = bracket
  end

  echo "STELA TRIAL point=$&point phase=$phaseword n=$&n offset_ps=$&x level=$&level ckq_ps=$ckqword verdict=$word"

  if verdict = 1
    if (havepass = 0) | (x < passend)
      let passend = x
    end
    let havepass = 1
  else
    if (havefail = 0) | (x > failend)
      let failend = x
    end
    let havefail = 1
  end

  let done = 0
  if phase = 2
    if n = 0
      let first = verdict
    end
    let bracket = n
    if (havepass = 1) & (havefail = 1)
      let phase = 3
      let n = 0
    else
      if n >= maxbracket
        let done = 2
      else
        let n = n + 1
        if first = 1
          let x = x - step0 * 2 ^ (n - 1)
        else
          let x = x + step0 * 2 ^ (n - 1)
        end
      end
    end
  else
    let bisect = n + 1
    let n = n + 1
  end
  if phase = 3
    if passend - failend <= resolution
      let done = 1
    else
      if bisect >= maxbisect
        let done = 3
      else
        let x = (passend + failend) / 2
      end
    end
  end

  if done > 0
    if done = 1
      echo "STELA POINT point=$&point pass_ps=$&passend fail_ps=$&failend bracket=$&bracket bisect=$&bisect status=closed"
      let guess = passend
    end
    if done = 2
      echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=$&bracket bisect=0 status=unclosed"
      let guess = start
    end
    if done = 3
      echo "STELA POINT point=$&point pass_ps=$&passend fail_ps=$&failend bracket=$&bracket bisect=$&bisect status=count"
      let guess = start
    end
    let point = point + 1
    let phase = 0
    let nrelax = 0
    let havepass = 0
    let havefail = 0
    let bracket = 0
    let bisect = 0
    let n = 0
  end

  end
  end
end
echo "STELA END"
.endc
.end
