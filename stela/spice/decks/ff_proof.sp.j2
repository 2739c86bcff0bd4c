* stela check {{ cell }} {{ pin }} {{ timing_type }} {{ constraint }} q={{ state.q }} {{ state.class }} on {{ reference }} {{ corner }}
{% import "retry.j2" as retry with context -%}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }}

vvdd vdd 0 {{ vdd }}
* each ramp reaches its pin through 1 ohm, because an ideal source on the pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 1
vdat dat_source 0 pwl(0 0 1n 0)
rdat dat_source dat 1
{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
xdut {{ ports|join(" ") }} {{ cell }}
cload q 0 {{ load_pf }}p

.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}

* points: clock slew, data slew (s), written constraint (ps), and the trial offsets (ps) of each
compose sclk values {{ points|map(attribute=0)|vector }} 0
compose sdat values {{ points|map(attribute=1)|vector }} 0
compose written values {{ points|map(attribute=2)|vector }} 0
compose toff values {{ offsets|sum(start=[])|vector }} 0
compose tfirst values {{ first|vector }} 0
compose tcount values {{ offsets|map("length")|vector }} 0
let npoint = {{ points|length }}
let supply = {{ vdd }}
let qstored = {{ state.q }}
let dbefore = {{ before }}
let dafter = {{ after }}
let captured = {{ captured }}
let keep = {{ 1 if state.class == "keep" else 0 }}
let late = {{ 1 if kind == "hold" else 0 }}
let settle = {{ t_settle_ns }}n
let rail = {{ rail_fraction }}
let agree = {{ agree_ps }}
let maxrelax = {{ max_relaxed }}
let tmax = {{ tmax_ps }}p

let point = 0
let phase = 0
let nrelax = 0
let n = 0
let relaxed = 0
let ckqref = 0
let q90ref = 0

while point < npoint
  let rc = sclk[point] / 0.6
  let rd = sdat[point] / 0.6

  * offset: relaxed run, its check at twice the offset, then the listed trials
  if phase = 0
    if nrelax = 0
      let relaxed = abs(written[point]) + 2e12 * max(rc, rd) + 50
    end
    let x = relaxed
  end
  if phase = 1
    let x = 2 * relaxed
  end
  if phase = 2
    let x = toff[tfirst[point] + n]
  end
  let qinit = qstored
  if phase < 2
    let qinit = 1 - captured
  end

  * 50 % times: store pulse, data to its level before the edge, measured clock and data edges
  let t1 = 0.2n + rc / 2
  let t2 = t1 + rc + 1n
  let tb = t1 + rc / 2 + 0.3n + rd / 2
  let lead = x * 1e-12
  if late = 1
    let lead = -lead
  end
  * the clock and the measured data edge both start 0.2 ns after the data has settled
  let tc = max(t2 + rc + 0.5n, tb + rd / 2 + 0.2n + max(rc / 2, rd / 2 + lead))
  let td = tc - lead
  let tend = max(tc, td) + rc + rd + 3n
  if phase = 2
    let tend = max(max(tc, td) + q90ref, tc + rc / 2) + settle
  end
  let tstop = tend + 0.05n

  let p1 = t1 - rc / 2
  let p2 = t1 + rc / 2
  let p3 = t2 - rc / 2
  let p4 = t2 + rc / 2
  let p5 = tc - rc / 2
  let p6 = tc + rc / 2
  alter @vclk[pwl] = [ 0 0 $&p1 0 $&p2 $&supply $&p3 $&supply $&p4 0 $&p5 0 $&p6 $&supply ]
  let v0 = qinit * supply
  let v1 = dbefore * supply
  let v2 = dafter * supply
  let e1 = tb - rd / 2
  let e2 = tb + rd / 2
  let e3 = td - rd / 2
  let e4 = td + rd / 2
  alter @vdat[pwl] = [ 0 $&v0 $&e1 $&v0 $&e2 $&v1 $&e3 $&v1 $&e4 $&v2 ]

{{ retry.tran(method, "tend", "  ") }}

  * raw observations only, judged outside the deck
  let mlevel = -1
  let mt50 = -1
  let mt90 = -1
  let mlow = -1
  let mhigh = -1
  meas tran mlevel find v(q) at=$&tend
  if mlevel < -0.5
    echo "STELA ABORT point=$&point offset_ps=$&x"
  end
  let good = 0
  if captured = 1
    if mlevel > (1 - rail) * supply
      let good = 1
    end
  else
    if mlevel < rail * supply
      let good = 1
    end
  end
  let edge = 1
  if (phase = 2) & (keep = 1)
    let edge = 0
  end
  if (good = 1) & (edge = 1)
    meas tran mt50 when v(q)={{ vdd / 2 }} cross=last
    if captured = 1
      meas tran mt90 when v(q)={{ 0.9 * vdd }} cross=last
    else
      meas tran mt90 when v(q)={{ 0.1 * vdd }} cross=last
    end
  end
  let from = min(tc, td) - max(rc, rd)
  meas tran mlow min v(q) from=$&from to=$&tend
  meas tran mhigh max v(q) from=$&from to=$&tend
  let ckq = -1
  if mt50 > 0
    let ckq = (mt50 - tc) * 1e12
  end
  let q90 = -1
  if mt90 > 0
    let q90 = mt90 - tc
  end
  set vx = "$&x"
  set vlevel = "$&mlevel"
  set vlow = "$&mlow"
  set vhigh = "$&mhigh"
  set vckq = "$&ckq"
  set vq90 = "$&q90"
  destroy all
  let x = $vx
  let level = $vlevel
  let low = $vlow
  let high = $vhigh
  let ckq = $vckq
  let q90 = $vq90

  if phase = 2
    set ckqword = nan
    if ckq > 0
      set ckqword = "$&ckq"
    end
    echo "STELA CHECK point=$&point n=$&n offset_ps=$&x level=$&level ckq_ps=$ckqword low=$&low high=$&high"
    let n = n + 1
    if n >= tcount[point]
      echo "STELA DONE point=$&point status=ok"
      let point = point + 1
      let phase = 0
      let nrelax = 0
      let n = 0
    end
  else
    if phase = 0
      let ckqref = ckq
      let q90ref = q90
      let phase = 1
      if ckq < 0
        let phase = 0
        let nrelax = nrelax + 1
        let relaxed = 2 * relaxed
      end
    else
      if (ckq > 0) & (abs(ckq - ckqref) <= agree)
        let q90print = q90ref * 1e12
        echo "STELA REF point=$&point offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=$&q90print check_ps=$&ckq status=ok"
        let phase = 2
        let n = 0
      else
        let phase = 0
        let nrelax = nrelax + 1
        let relaxed = 2 * relaxed
      end
    end
    if nrelax > maxrelax
      echo "STELA REF point=$&point offset_ps=$&relaxed ckq_ps=nan q90_ps=nan check_ps=nan status=fail"
      echo "STELA DONE point=$&point status=noref"
      let point = point + 1
      let phase = 0
      let nrelax = 0
    end
  end
end
echo "STELA END"
.endc
.end
