@HEADER@
.param xoff=@XMAX@

* stimulus: two events whose 50% points lie xoff apart
@SOURCES@

* load
cload @OUTPUT@ 0 @LOAD@

* defined storage states
@IC@

.control
* Bisection on the offset xoff inside one ngspice process. The first trial runs
* at the relaxed offset xmax and gives the reference delays; it must pass. A
* guess then brackets the limit by widening steps, and bisection narrows it
* until the interval is below the resolution. Every state vector is made before
* the first tran, so that later assignments reach it from every plot.
save v(@OUTPUT@)
let vdd = @VDD@
let base = @BASE@
let pulse = @PULSE@
let half1 = @HALF1@
let half2 = @HALF2@
let level0 = @LEVEL0@
let level1 = @LEVEL1@
let level2 = @LEVEL2@
let count = @COUNT@
let trigger1 = @TRIGGER1@
let trigger2 = @TRIGGER2@
let xmin = floor(@XMIN@ * 1e15 + 0.5) / 1e15
let xmax = floor(@XMAX@ * 1e15 + 0.5) / 1e15
let guess = @GUESS@
let step0 = @STEP0@
let floor = @FLOOR@
let stillref = @STILLREF@
let tail = @TAIL@
let settle = @SETTLE@
let limit = @LIMIT@
let pushout = 1.1
let band = 0.1 * vdd

let phase = 0
let x = xmax
let lo = xmin
let hi = xmax
let h = step0
let n = 0
let status = -1
let pass = 0
let refd1 = 0
let refd2 = 0
let d1 = 0
let d2 = 0
let res = floor
let te1 = 0
let te2 = 0
let tlast = 0
let stop = 0
let tstep = 0
let ok = 0

while phase lt 5
  * offsets are whole femtoseconds, so that two edges meet exactly or lie a
  * femtosecond apart at least (edges 5e-18 s apart stop the time step)
  let x = floor(x * 1e15 + 0.5) / 1e15
  alterparam xoff = $&x
  reset
  let te1 = base + (1 - pulse) * (x lt 0) * (0 - x)
  let te2 = base + pulse * x + (1 - pulse) * (x gt 0) * x
  let tlast = te1 * (te1 ge te2) + te2 * (te2 gt te1)
  let stop = tlast + (half1 ge half2) * half1 + (half2 gt half1) * half2 + tail
  let tstep = @TSTEP@
  tran $&tstep $&stop uic

  let w = v(@OUTPUT@)
  let nn = length(w)
  let idx = vector(nn - 1)
  let ta = time[0,nn-2]
  let tb = time[1,nn-1]
  let sa = w[0,nn-2] - vdd / 2
  let sb = w[1,nn-1] - vdd / 2
  let ok = 1

  * times of the triggering edges (50% points) and of their starts
  let tt1 = te1 * (trigger1 eq 1) + te2 * (trigger1 eq 2)
  let ts1 = tt1 - half1 * (trigger1 eq 1) - half2 * (trigger1 eq 2)
  let tt2 = te1 * (trigger2 eq 1) + te2 * (trigger2 eq 2)
  let ts2 = tt2 - half1 * (trigger2 eq 1) - half2 * (trigger2 eq 2)
  let first = ts1 * (count gt 0) + stop * (count eq 0)

  * before the first triggering edge the output stays within 10% of its rail
  let dev = abs(w - level0 * vdd) - band
  let inside = (time ge settle) * (time le first)
  let ok = ok * (vecmax(dev * inside - (1 - inside)) le 0)

  * first transition: the first crossing after its trigger when another
  * follows, else the last crossing
  let c1 = 1
  let e1 = 1
  if count ge 1
    let sign = 2 * level1 - 1
    let cross = ((sign * sa) lt 0) * ((sign * sb) ge 0) * (tb gt ts1)
    let last = (count eq 1) * (vecmax(cross * (idx + 1)) - 1) + (count eq 2) * (vecmin(cross * (idx + 1) + (1 - cross) * 1e9) - 1)
    if (last ge 0) and (last lt 1e8)
      let i = last
      let c1 = ta[i] + (tb[i] - ta[i]) * (0 - sa[i]) / (sb[i] - sa[i])
    end
    * the output enters the 10% band of its new rail after the crossing and stays
    let ra = sign * (w[0,nn-2] - level1 * vdd) + band
    let rb = sign * (w[1,nn-1] - level1 * vdd) + band
    let enter = (ra lt 0) * (rb ge 0) * (tb gt c1)
    let j = vecmin(enter * (idx + 1) + (1 - enter) * 1e9) - 1
    if j lt 1e8
      let e1 = tb[j]
    end
    let until = stop * (count eq 1) + ts2 * (count eq 2)
    let dev = abs(w - level1 * vdd) - band
    let inside = (time ge e1) * (time le until)
    let ok = ok * (c1 lt 1) * (e1 lt 1) * (e1 le until) * (vecmax(dev * inside - (1 - inside)) le 0)
    let d1 = c1 - tt1
  end

  * second transition: the last crossing after its trigger
  let c2 = 1
  let e2 = 1
  if count ge 2
    let sign = 2 * level2 - 1
    let cross = ((sign * sa) lt 0) * ((sign * sb) ge 0) * (tb gt ts2)
    let last = vecmax(cross * (idx + 1)) - 1
    if last ge 0
      let i = last
      let c2 = ta[i] + (tb[i] - ta[i]) * (0 - sa[i]) / (sb[i] - sa[i])
    end
    let ra = sign * (w[0,nn-2] - level2 * vdd) + band
    let rb = sign * (w[1,nn-1] - level2 * vdd) + band
    let enter = (ra lt 0) * (rb ge 0) * (tb gt c2)
    let j = vecmin(enter * (idx + 1) + (1 - enter) * 1e9) - 1
    if j lt 1e8
      let e2 = tb[j]
    end
    let dev = abs(w - level2 * vdd) - band
    let inside = (time ge e2) * (time le stop)
    let ok = ok * (c2 lt 1) * (e2 lt 1) * (vecmax(dev * inside - (1 - inside)) le 0)
    let d2 = c2 - tt2
  end

  if phase eq 0
    let pass = ok
    let refd1 = d1
    let refd2 = d2
    let last = d1 * (count eq 1) + d2 * (count eq 2) + stillref * (count eq 0)
    let res = floor * (floor ge 0.01 * last) + 0.01 * last * (0.01 * last gt floor)
  else
    let pass = ok * (d1 le pushout * refd1) * (d2 le pushout * refd2)
  end
  echo "trial $&n: offset $&x pass $&pass delays $&d1 $&d2"
  let n = n + 1

  * next offset, or the end of the search
  if phase eq 0
    if pass
      let hi = x
      let x = guess * (guess lt xmax - step0) + (xmax - step0) * (guess ge xmax - step0)
      let x = x * (x gt xmin) + xmin * (x le xmin)
      let phase = 1
    else
      let status = 1
      let phase = 5
    end
  else
    if phase eq 1
      if pass
        let hi = x
        let phase = 2
      else
        let lo = x
        let phase = 3
      end
    else
      if phase eq 2
        if pass
          let hi = x
          let h = 2 * h
        else
          let lo = x
          let phase = 4
        end
      else
        if phase eq 3
          if pass
            let hi = x
            let phase = 4
          else
            let lo = x
            let h = 2 * h
          end
        else
          if pass
            let hi = x
          else
            let lo = x
          end
        end
      end
    end
    if phase eq 2
      if hi le xmin + 0.5e-15
        let status = 2
        let phase = 5
      else
        let x = (hi - h) * (hi - h gt xmin) + xmin * (hi - h le xmin)
      end
    end
    if phase eq 3
      let x = lo + h
      if x ge hi
        let phase = 4
      end
    end
    if phase eq 4
      let x = (lo + hi) / 2
      if hi - lo le res
        let status = 0
        let phase = 5
      end
    end
  end
  if (phase lt 5) and (n ge limit)
    let status = 3
    let phase = 5
  end
end
echo "status = $&status"
echo "lower = $&lo"
echo "upper = $&hi"
echo "resolution = $&res"
echo "reference1 = $&refd1"
echo "reference2 = $&refd2"
echo "trials = $&n"
.endc
.end
