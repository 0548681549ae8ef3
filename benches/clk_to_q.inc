* CLK_HS TO OUTPUT DELAY
* The deck sets delay_level and delay_from after its transient, and every q crossing from
* delay_from on is timed from the latest clk_hs rising crossing before it. A missing vector, an
* output without both edges or a crossing after a falling clk_hs edge prints no figure and quits
* with status 1.
.control
let delay_ok = 1
let present = 0
let present = (length(delay_level) + length(delay_from)) eq 2
if present = 0
  echo "error: delay_level and delay_from are not set"
  quit 1
end
let npoint = length(time)
let index = vector(npoint - 1)
let t0 = time[0, npoint - 2]
let t1 = time[1, npoint - 1]

* CLOCK CROSSINGS
* A zero rise in a step is replaced by one to avoid dividing by zero, since such a step has no
* crossing and is masked out.
let present = 0
let present = length(v(clk_hs)) eq npoint
if present = 0
  echo "error: no clk_hs vector"
  quit 1
end
let y = v(clk_hs)
let y0 = y[0, npoint - 2]
let y1 = y[1, npoint - 1]
let slope = (y1 - y0) + (y1 eq y0)
let tc = t0 + (delay_level - y0)*(t1 - t0)/slope
let clock_rise = (y0 lt delay_level)*(y1 ge delay_level)*tc
let clock_fall = (y0 ge delay_level)*(y1 lt delay_level)*tc
if vecmax(clock_rise) <= 0
  echo "error: clk_hs never rises through the delay level"
  let delay_ok = 0
end

* OUTPUT CROSSINGS
let delay_min = 1
let delay_max = 0
set min_at = none
set max_at = none
foreach k 0 1 2 3
  let present = 0
  let present = length(v(q$k)) eq npoint
  if present = 0
    echo "error: no q$k vector"
    quit 1
  end
  let y = v(q$k)
  let y0 = y[0, npoint - 2]
  let y1 = y[1, npoint - 1]
  let slope = (y1 - y0) + (y1 eq y0)
  let tc = t0 + (delay_level - y0)*(t1 - t0)/slope
  let counted = tc ge delay_from
  foreach direction 1 0
    if $direction = 1
      set edge = rising
      let mask = (y0 lt delay_level)*(y1 ge delay_level)*counted
    else
      set edge = falling
      let mask = (y0 ge delay_level)*(y1 lt delay_level)*counted
    end
    let edge_count = 0
    let edge_min = 1
    let edge_max = 0
    while vecmax(mask) > 0
      let i = vecmin(mask*index + (1 - mask)*npoint)
      let mask[i] = 0
      let t = tc[i]
      let launch = vecmax((clock_rise lt t)*clock_rise)
      let latch = vecmax((clock_fall lt t)*clock_fall)
      if launch <= 0
        echo "error: q$k $edge at $&t s has no clk_hs rising edge before it"
        let delay_ok = 0
      else
        if latch > launch
          echo "error: q$k $edge at $&t s follows a falling clk_hs edge"
          let delay_ok = 0
        end
      end
      let delay = t - launch
      let edge_count = edge_count + 1
      if delay < edge_min
        let edge_min = delay
      end
      if delay > edge_max
        let edge_max = delay
      end
      if delay < delay_min
        let delay_min = delay
        set min_at = "q$k $edge"
      end
      if delay > delay_max
        let delay_max = delay
        set max_at = "q$k $edge"
      end
    end
    if edge_count = 0
      echo "error: q$k has no $edge crossing after $&delay_from s"
      let delay_ok = 0
    else
      let edge_min_ps = edge_min*1e12
      let edge_max_ps = edge_max*1e12
      echo "q$k $edge: $&edge_count edges, $&edge_min_ps to $&edge_max_ps ps"
    end
  end
end

* FIGURES
if delay_ok > 0
  let clk_to_q_min_ps = delay_min*1e12
  let clk_to_q_max_ps = delay_max*1e12
  echo "clk_to_q_min_ps = $&clk_to_q_min_ps"
  echo "clk_to_q_max_ps = $&clk_to_q_max_ps"
  echo "minimum at $min_at, maximum at $max_at"
else
  echo "error: no clk_hs to q delay"
  quit 1
end
.endc
