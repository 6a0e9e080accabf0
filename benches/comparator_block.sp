* comparator alone on shaped pulses near its threshold
.include ../cells/comparator.spice

* The bias reference follows absolute temperature, as the channel's constant-gm
* core does, and the trim reference is flat, as its share over res_high_po is.
vdd vdd 0 {vdd}
bib vdd ib i = 0.4u * (temper + 273.15) / 300.15
iitr vdd itr 200n
vthr inn 0 0.71
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vhys hys 0 0

* input: base, slow ramp and a CR-RC2 pulse of 35 ns peaking at 235 ns
vbase base 0 0.65
vramp ramp base pwl(0 0 1u 0)
eshape inp ramp shape 0 0
vshape shape 0 pwl(0 0 200n 0.0000 205n 0.1133 210n 0.3406 215n 0.5759 220n 0.7694 225n
+ 0.9035 230n 0.9777 235n 1.0000 240n 0.9815 245n 0.9335 250n 0.8661 260n 0.7043 270n
+ 0.5413 280n 0.3993 290n 0.2854 300n 0.1990 320n 0.0914 340n 0.0397 370n 0.0105 400n
+ 0.0026 450n 0.0002 500n 0)

xdut inp inn t0 t1 t2 t3 hys ib itr out vdd 0 comparator
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
* Stop on a failed operating point rather than fall back on a transient one.
set strict_errorhandling
optran 1 1 1 0 1u 0
op
let level = v(vdd)
set supply = "$&level"
set errors = 0
set worst_lo = 0
set worst_hi = 0
set drift = 0
set cold_lo = 0
set cold_hi = 0

* Thresholds sit 1.4 ke and 12 ke above a 0.65 V baseline at 20 uV/e, the
* lower one with its hysteresis on as in the channel. The pulse threshold is
* searched from 20 mV below the static trip to 150 mV above it and found to
* 0.08 mV, and a comparator that fires early counts as much as one that fires
* late. The two pulses that are judged peak 1 mV (50 e) below and above it.
* The first pass runs at the corner's temperature over codes 0, 8 and 15; the
* next two repeat code 8 at -40 and 85 C for the dynamic part's drift.
set delta = 1m

foreach pass 1 2 3
  if $pass = 2
    option temp = -40
  end
  if $pass = 3
    option temp = 85
  end
  if $pass = 1
    set codes = ( 0 8 15 )
  else
    set codes = ( 8 )
  end
  foreach threshold 0.678 0.89
    alter vthr dc = $threshold
    if $threshold < 0.8
      alter vhys dc = $supply
    else
      alter vhys dc = 0
    end
    let level = $threshold - 0.65
    set amplitude = "$&level"
    set trips = ( )
    foreach code $codes
      let bits = vector(4)
      let bits[0] = $code - 2 * floor($code / 2)
      let bits[1] = floor($code / 2) - 2 * floor($code / 4)
      let bits[2] = floor($code / 4) - 2 * floor($code / 8)
      let bits[3] = floor($code / 8)
      let level = bits[0] * $supply
      alter vt0 dc = $&level
      let level = bits[1] * $supply
      alter vt1 dc = $&level
      let level = bits[2] * $supply
      alter vt2 dc = $&level
      let level = bits[3] * $supply
      alter vt3 dc = $&level

      * find the static trip on a 2 mV/us ramp
      alter vbase dc = $threshold
      alter @eshape[gain] = 0
      alter @vramp[pwl] = [ 0 -30m 30u 30m ]
      tran 20n 30u
      let crossing = -1
      meas tran crossing when v(out)=$supply/2 rise=1
      set found = 1
      if crossing < 0
        echo "pass $pass threshold $threshold code $code: no trip on the ramp"
        let level = $errors + 1
        set errors = "$&level"
        set found = 0
      end
      if $found = 1
        let level = $threshold - 30m + 60m * crossing / 30u
        set trip = "$&level"
        let level = ($trip - $threshold) * 1000
        echo "pass $pass threshold $threshold code $code: static trip $&level mV from the threshold"

        * pulse threshold by bisection on the peak around the static trip
        alter @vramp[pwl] = [ 0 0 1u 0 ]
        alter @eshape[gain] = $amplitude
        set low = -20m
        set high = 150m
        let level = $trip - $amplitude + $high
        alter vbase dc = $&level
        tran 0.5n 0.7u
        meas tran peak max v(out) from=0.2u to=0.7u
        if peak < $supply/2
          echo "pass $pass threshold $threshold code $code: no decision within 150 mV above the static trip"
          let level = $errors + 1
          set errors = "$&level"
          set found = 0
        end
        let level = $trip - $amplitude + $low
        alter vbase dc = $&level
        tran 0.5n 0.7u
        meas tran peak max v(out) from=0.2u to=0.7u
        if peak > $supply/2
          echo "pass $pass threshold $threshold code $code: fired 20 mV below the static trip"
          let level = $errors + 1
          set errors = "$&level"
          set found = 0
        end
      end
      if $found = 1
        foreach step 1 2 3 4 5 6 7 8 9 10 11
          let level = ($low + $high) / 2
          set middle = "$&level"
          let level = $trip - $amplitude + $middle
          alter vbase dc = $&level
          tran 0.5n 0.7u
          meas tran peak max v(out) from=0.2u to=0.7u
          if peak > $supply/2
            set high = "$middle"
          else
            set low = "$middle"
          end
        end
        let level = $trip + ($low + $high) / 2
        set edge = "$&level"
        set trips = ( $trips $edge )
        let level = ($low + $high) * 500
        set overdrive = "$&level"
        echo "pass $pass threshold $threshold code $code: pulse threshold $overdrive mV above the static trip"

        * keep the largest distance from the static trip on each side
        if $pass = 1
          if $threshold < 0.8
            let level = max($worst_lo, abs($overdrive))
            set worst_lo = "$&level"
          else
            let level = max($worst_hi, abs($overdrive))
            set worst_hi = "$&level"
          end
        end
        if $pass = 2
          if $threshold < 0.8
            set cold_lo = "$overdrive"
          else
            set cold_hi = "$overdrive"
          end
        end
        if $pass = 3
          if $threshold < 0.8
            let level = max($drift, abs($overdrive - $cold_lo))
          else
            let level = max($drift, abs($overdrive - $cold_hi))
          end
          set drift = "$&level"
        end
      end
      * a search that gave no pulse threshold fails its rows
      if $found = 0
        if $pass = 1
          if $threshold < 0.8
            set worst_lo = 999
          else
            set worst_hi = 999
          end
        else
          set drift = 999
        end
      end
      if $found = 1
        if $pass = 1
          * below: no crossing
          let level = $edge - $amplitude - $delta
          alter vbase dc = $&level
          tran 0.5n 0.7u
          meas tran peak max v(out) from=0.2u to=0.7u
          if peak > $supply/2
            echo "threshold $threshold code $code: fired on a pulse below its threshold"
            let level = $errors + 1
            set errors = "$&level"
          end

          * above: one rising edge, low again at the end
          let level = $edge - $amplitude + $delta
          alter vbase dc = $&level
          tran 0.5n 0.7u
          meas tran peak max v(out) from=0.2u to=0.7u
          meas tran final find v(out) at=0.69u
          let second = -1
          meas tran second when v(out)=$supply/2 rise=2
          if peak < $supply/2
            echo "threshold $threshold code $code: missed a pulse above its threshold"
            let level = $errors + 1
            set errors = "$&level"
          end
          if second > 0
            echo "threshold $threshold code $code: toggled twice on one pulse"
            let level = $errors + 1
            set errors = "$&level"
          end
          if final > 0.1 * $supply
            echo "threshold $threshold code $code: still high after the pulse"
            let level = $errors + 1
            set errors = "$&level"
          end
        end
      end
      destroy all
    end

    * trim must move the threshold one way from code 0 through 8 to 15
    if $pass = 1
      let edges = vector(3)
      set index = 0
      foreach edge $trips
        let edges[$index] = $edge
        let level = $index + 1
        set index = "$&level"
      end
      if $index = 3
        if (edges[1] - edges[0]) * (edges[2] - edges[1]) <= 0
          echo "threshold $threshold: trim codes 0, 8 and 15 out of order"
          let level = $errors + 1
          set errors = "$&level"
        end
      else
        echo "threshold $threshold: a trim code gave no pulse threshold"
        let level = $errors + 1
        set errors = "$&level"
      end
    end
  end
end
echo "overdrive_lo_mv = $worst_lo"
echo "overdrive_hi_mv = $worst_hi"
echo "overdrive_drift_mv = $drift"
echo "errors = $errors"
.endc
.end
