{% macro run(own_store=false) -%}
{#- The times of one trial or reference run of a constraint deck, from its clock and data ramps
    (rc, rd), the fastest index ramp (rf), its offset x, its kind (hold) and class (keep), and the
    clock's PWL.
    The search and proof decks both take their layout from here, so that a proof trial at an
    offset is the same stimulus as a search trial there. #}
  * layout: store pulse, level set ending just before the clock falls, then the measured clock
  * edge a clock low phase later and the measured data edge at least a gap after the level set
  let rsc = rf
  let rsd = rf
{%- if own_store %}
  * the point's own slews, to compare the two layouts
  let rsc = rc
  let rsd = rd
{%- endif %}
  let ts = 0.1n
  let tfall = ts + rsc + max(pulsew, rsd + setlead + 0.2n)
  let tb = tfall - setlead - rsd
  let offset = x * 1e-12
  let lead = offset
  if hold = 1
    let lead = -offset
  end
  let ca = tfall + rsc + low + rc / 2
  let cb = tb + rsd + gap + rd / 2 + lead
  let tc = max(ca, cb)
  let td = tc - lead
  let tstop = max(tc, td) + rc + rd + 3n
  if phase > 1
    let tstop = max(max(tc, td) + q90ref, tc + rc / 2) + settle
    * a keep trial also waits for its data ramp to end, because a late pin that gets through
    * moves Q only after the ramp has passed the cell's threshold
    if keep = 1
      let tstop = max(tstop, td + rd / 2 + settle)
    end
  end
  let twin = tstop
  let tstop = tstop + 0.05n
  let b1 = tb + rsd
  let d1 = td - rd / 2
  let d2 = td + rd / 2

  let c1 = ts + rsc
  let c2 = tfall + rsc
  let c3 = tc - rc / 2
  let c4 = tc + rc / 2
  alter @vclk[pwl] = [ 0 0 $&ts 0 $&c1 $&supply $&tfall $&supply $&c2 0 $&c3 0 $&c4 $&supply ]
{%- endmacro %}
