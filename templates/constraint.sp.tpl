@HEADER@
.param xoff=@XMAX@

* input events, 50% points xoff apart
@SOURCES@

* output load
cload @OUTPUT@ 0 @LOAD@

* starting state, held for the operating point of each trial
@IC@

.control
save v(@OUTPUT@)

* SETTINGS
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
let smallest = floor(@XMIN@ * 1e15 + 0.5) / 1e15
let relaxed = floor(@XMAX@ * 1e15 + 0.5) / 1e15
let guess = @GUESS@
let stride0 = @STEP0@
let finest = @FLOOR@
let stillreference = @STILL_REFERENCE@
let tail = @TAIL@
let largeststep = @LARGEST_STEP@
let tailshare = @TAIL_SHARE@
let settle = @SETTLE@
let limit = @LIMIT@
let pushout = 1.1
let middle = @MIDDLE@ * vdd
let band = @BAND@ * vdd

* SEARCH STATE
* State vectors are made here, before the first tran, so that assignments from
* any later trial's plot reach the same vector.
* stage 0 relaxed trial, 1 guess, 2 step down, 3 step up, 4 bisect, 5 done
* outcome 0 found, 1 relaxed fails, 2 smallest passes, 3 out of trials
let stage = 0
let offset = relaxed
let low = smallest
let high = relaxed
let stride = stride0
let trials = 0
let outcome = -1
let pass = 0
let reference1 = 0
let reference2 = 0
let delay1 = 0
let delay2 = 0
let resolution = finest
let edge1 = 0
let edge2 = 0
let lastedge = 0
let finish = 0
let timestep = 0
let runtail = 0
let lastdelay = 0
let fittail = 0
let valid = 0

* TRIALS
while stage lt 5
  * Round the offset to whole femtoseconds. Edges 5e-18 s apart stop the time
  * step, and after rounding two edges meet exactly or lie 1 fs apart at least.
  let offset = floor(offset * 1e15 + 0.5) / 1e15
  alterparam xoff = $&offset
  reset

  * Every trial takes the relaxed trial's largest step, so that the push-out
  * compares delays read at one step. After the relaxed trial the tail follows
  * its delay and is never longer than before. An output that stays still has
  * no delay and keeps the tail.
  let timestep = largeststep
  let runtail = tail
  if (stage gt 0) and (count gt 0)
    let fittail = tailshare * lastdelay
    let runtail = tail * (tail le fittail) + fittail * (fittail lt tail)
  end

  * edge times and run length
  let edge1 = base + (1 - pulse) * (offset lt 0) * (0 - offset)
  let edge2 = base + pulse * offset + (1 - pulse) * (offset gt 0) * offset
  let lastedge = edge1 * (edge1 ge edge2) + edge2 * (edge2 gt edge1)
  let finish = lastedge + (half1 ge half2) * half1 + (half2 gt half1) * half2 + runtail
  tran $&timestep $&finish

  * output samples on either side of each time step
  let wave = v(@OUTPUT@)
  let points = length(wave)
  let index = vector(points - 1)
  let before = time[0,points-2]
  let after = time[1,points-1]
  let middlebefore = wave[0,points-2] - middle
  let middleafter = wave[1,points-1] - middle
  let valid = 1

  * triggering edges, 50% points and starts
  let triggertime1 = edge1 * (trigger1 eq 1) + edge2 * (trigger1 eq 2)
  let start1 = triggertime1 - half1 * (trigger1 eq 1) - half2 * (trigger1 eq 2)
  let triggertime2 = edge1 * (trigger2 eq 1) + edge2 * (trigger2 eq 2)
  let start2 = triggertime2 - half1 * (trigger2 eq 1) - half2 * (trigger2 eq 2)
  let first = start1 * (count gt 0) + finish * (count eq 0)

  * quiet before the first trigger
  let excess = abs(wave - level0 * vdd) - band
  let inside = (time ge settle) * (time le first)
  let valid = valid * (vecmax(excess * inside - (1 - inside)) le 0)

  * FIRST TRANSITION
  * The first crossing after the trigger is taken when a second transition
  * follows, else the last one. A time of 1 s marks a crossing or band entry
  * that was not found.
  let crossing1 = 1
  let entry1 = 1
  if count ge 1
    let sign = 2 * level1 - 1
    let crosses = ((sign * middlebefore) lt 0) * ((sign * middleafter) ge 0) * (after gt start1)
    let found = (count eq 1) * (vecmax(crosses * (index + 1)) - 1) + (count eq 2) * (vecmin(crosses * (index + 1) + (1 - crosses) * 1e9) - 1)
    if (found ge 0) and (found lt 1e8)
      let crossindex = found
      let crossing1 = before[crossindex] + (after[crossindex] - before[crossindex]) * (0 - middlebefore[crossindex]) / (middleafter[crossindex] - middlebefore[crossindex])
    end
    * settled inside the band of the new rail
    let railbefore = sign * (wave[0,points-2] - level1 * vdd) + band
    let railafter = sign * (wave[1,points-1] - level1 * vdd) + band
    let enters = (railbefore lt 0) * (railafter ge 0) * (after gt crossing1)
    let entryindex = vecmin(enters * (index + 1) + (1 - enters) * 1e9) - 1
    if entryindex lt 1e8
      let entry1 = after[entryindex]
    end
    let until = finish * (count eq 1) + start2 * (count eq 2)
    let excess = abs(wave - level1 * vdd) - band
    let inside = (time ge entry1) * (time le until)
    let valid = valid * (crossing1 lt 1) * (entry1 lt 1) * (entry1 le until) * (vecmax(excess * inside - (1 - inside)) le 0)
    let delay1 = crossing1 - triggertime1
  end

  * SECOND TRANSITION
  * last crossing after its trigger
  let crossing2 = 1
  let entry2 = 1
  if count ge 2
    let sign = 2 * level2 - 1
    let crosses = ((sign * middlebefore) lt 0) * ((sign * middleafter) ge 0) * (after gt start2)
    let found = vecmax(crosses * (index + 1)) - 1
    if found ge 0
      let crossindex = found
      let crossing2 = before[crossindex] + (after[crossindex] - before[crossindex]) * (0 - middlebefore[crossindex]) / (middleafter[crossindex] - middlebefore[crossindex])
    end
    let railbefore = sign * (wave[0,points-2] - level2 * vdd) + band
    let railafter = sign * (wave[1,points-1] - level2 * vdd) + band
    let enters = (railbefore lt 0) * (railafter ge 0) * (after gt crossing2)
    let entryindex = vecmin(enters * (index + 1) + (1 - enters) * 1e9) - 1
    if entryindex lt 1e8
      let entry2 = after[entryindex]
    end
    let excess = abs(wave - level2 * vdd) - band
    let inside = (time ge entry2) * (time le finish)
    let valid = valid * (crossing2 lt 1) * (entry2 lt 1) * (vecmax(excess * inside - (1 - inside)) le 0)
    let delay2 = crossing2 - triggertime2
  end

  * reference delays from the relaxed trial, push-out check after it
  if stage eq 0
    let pass = valid
    let reference1 = delay1
    let reference2 = delay2
    let lastdelay = delay1 * (count eq 1) + delay2 * (count eq 2) + stillreference * (count eq 0)
    let resolution = finest * (finest ge 0.01 * lastdelay) + 0.01 * lastdelay * (0.01 * lastdelay gt finest)
  else
    let pass = valid * (delay1 le pushout * reference1) * (delay2 le pushout * reference2)
  end
  echo "trial $&trials: offset $&offset pass $&pass delays $&delay1 $&delay2 step $&timestep tail $&runtail"
  let trials = trials + 1

  * NEXT OFFSET
  if stage eq 0
    if pass
      let high = offset
      let offset = guess * (guess lt relaxed - stride0) + (relaxed - stride0) * (guess ge relaxed - stride0)
      let offset = offset * (offset gt smallest) + smallest * (offset le smallest)
      let stage = 1
    else
      let outcome = 1
      let stage = 5
    end
  else
    if stage eq 1
      if pass
        let high = offset
        let stage = 2
      else
        let low = offset
        let stage = 3
      end
    else
      if stage eq 2
        if pass
          let high = offset
          let stride = 2 * stride
        else
          let low = offset
          let stage = 4
        end
      else
        if stage eq 3
          if pass
            let high = offset
            let stage = 4
          else
            let low = offset
            let stride = 2 * stride
          end
        else
          if pass
            let high = offset
          else
            let low = offset
          end
        end
      end
    end
    if stage eq 2
      if high le smallest + 0.5e-15
        let outcome = 2
        let stage = 5
      else
        let offset = (high - stride) * (high - stride gt smallest) + smallest * (high - stride le smallest)
      end
    end
    if stage eq 3
      let offset = low + stride
      if offset ge high
        let stage = 4
      end
    end
    if stage eq 4
      let offset = (low + high) / 2
      if high - low le resolution
        let outcome = 0
        let stage = 5
      end
    end
  end
  if (stage lt 5) and (trials ge limit)
    let outcome = 3
    let stage = 5
  end
end

* RESULT
echo "status = $&outcome"
echo "lower = $&low"
echo "upper = $&high"
echo "resolution = $&resolution"
echo "reference1 = $&reference1"
echo "reference2 = $&reference2"
echo "trials = $&trials"
.endc
.end
