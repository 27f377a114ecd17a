* ==============================================================================
* tuning.inc   Band-edge tuning runs at the calibrated tail code
* ==============================================================================
*
* Each band edge is read at the code that the engine's search keeps: the
* largest code whose I tank swing stays at or below the trip, twice
* trip_amplitude. Short scout runs bracket that code, and the measured run,
* from which benches/post.py reads frequency and swing, confirms it. The
* frequency moves with the code, so a fixed code misreads the band edges.

.param edge = 0  clk_delay = 0.5n
.param vtune_v = {0.15 + edge * (vdd - 0.3)}
.param band = 0  bank2 = 1  bank1 = 1  bank0 = 1

* code bits, set by the search before each run
.param code4 = 1  code3 = 0  code2 = 1  code1 = 0  code0 = 0

Vdd   vdd  0  {vdd}
.include benches/include/io.inc
.include benches/include/static.inc
.include top/hasquad.spice
.include sg13g2_stdcell.spice

* trip swing for the control block
.csparam trip_swing = {2 * trip_amplitude}

* start-up kick into the I tank
Ikick  0  xdut.ip  PULSE(0 2m 50p 10p 10p 20p 1)

.control

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* Scouts run at 2 ps, whose swing lies within 0.02 % of a 0.5 ps run. The
* measured run is at 0.5 ps, because at tt a 1 ps step reads the frequency
* 0.12 to 0.13 % below a 0.25 ps run, and 0.5 ps only 0.03 to 0.06 %. Each
* run starts again from the kick: a code step in a running oscillator
* collapses the swing for about 1 ns. benches/post.py reads the measured
* run's stop, step and window start from the lines below.
set scout_step      = 2p
set scout_stop      = 2n
set scout_window    = 1.4n
set measured_step   = 0.5p
set measured_stop   = 2.5n
set measured_window = 1.5n
set runs_allowed    = 7

* ------------------------------------------------------------------------------
* Band edges
* ------------------------------------------------------------------------------
* upper 0: band 0, bank 7, vtune at its lowest, tune_low.raw
* upper 1: band 1, bank 0, vtune at its highest, tune_high.raw
* Near the target the swing rises as about code^0.55 at the band 0 edge and
* code^0.5 at the band 1 edge (tt, ss_cold, extracted core). The start codes
* lie one above the codes that tt calibrates, where two runs settle it.
foreach upper 0 1
  let bank = 1 - $upper
  alterparam band  = $upper
  alterparam edge  = $upper
  alterparam bank2 = $&bank
  alterparam bank1 = $&bank
  alterparam bank0 = $&bank
  if $upper eq 0
    set side           = low
    set record         = tune_low.raw
    set start_code     = 22
    set start_exponent = 0.55
  else
    set side           = high
    set record         = tune_high.raw
    set start_code     = 12
    set start_exponent = 0.5
  end

  * Search state lives in variables, because each tran opens a new plot
  * and the vectors of the last one drop out of reach. below is the largest
  * code run at or under the trip, above the smallest run over it; 0 and 32
  * stand for codes not run.
  set below          = 0
  set above          = 32
  set swing_below    = 0
  set swing_above    = 0
  set last_code      = 0
  set last_swing     = 0
  set previous_code  = 0
  set previous_swing = 0
  set runs           = 0
  set chosen         = -1

  repeat $runs_allowed

    * next code
    let below = $below
    let above = $above
    let runs  = $runs
    set measured = 0
    if runs eq 0
      let code = $start_code
    else
      * power law through the bracket once both ends have run, else through
      * the last two runs, else from the last run with the start exponent
      if (below ge 1) and (above le 31)
        let reference_code  = below
        let reference_swing = $swing_below
        let exponent = ln($swing_above / $swing_below) / ln(above / below)
      else
        let reference_code  = $last_code
        let reference_swing = $last_swing
        if runs ge 2
          let exponent = ln($last_swing / $previous_swing) / ln($last_code / $previous_code)
        else
          let exponent = $start_exponent
        end
      end
      * clamp against a flat or falling pair of runs
      let exponent = exponent + (exponent lt 0.15) * (0.15 - exponent)
      let exponent = exponent + (exponent gt 1) * (1 - exponent)
      let target_code = reference_code * exp(ln(trip_swing / reference_swing) / exponent)
      if above - below eq 1
        set measured = 1
        let code = below
      else
        if (above le 31) and (target_code ge above - 1)
          set measured = 1
          let code = above - 1
        else
          * scout the first code expected over the trip, inside the bracket
          let code = floor(target_code) + 1
          let code = code + (code lt below + 1) * (below + 1 - code)
          let code = code + (code gt above - 1) * (above - 1 - code)
        end
      end
    end

    * code bits
    let bit4 = floor(code / 16)
    let rest = code - 16 * bit4
    let bit3 = floor(rest / 8)
    let rest = rest - 8 * bit3
    let bit2 = floor(rest / 4)
    let rest = rest - 4 * bit2
    let bit1 = floor(rest / 2)
    let bit0 = rest - 2 * bit1
    set code = "$&code"
    alterparam code4 = $&bit4
    alterparam code3 = $&bit3
    alterparam code2 = $&bit2
    alterparam code1 = $&bit1
    alterparam code0 = $&bit0
    reset

    * run
    if $measured eq 1
      save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out) v(xdut.cmb)
      tran $measured_step $measured_stop
      set window_start = $measured_window
      set window_stop  = $measured_stop
    else
      save v(xdut.ip) v(xdut.in)
      tran $scout_step $scout_stop
      set window_start = $scout_window
      set window_stop  = $scout_stop
    end

    * Swing from a Hann-weighted mean square: the window needs no whole
    * number of periods, and no measure can fail on a dead tank.
    let differential = v(xdut.ip) - v(xdut.in)
    let span   = $window_stop - $window_start
    let weight = (time ge $window_start) * (1 - cos(2 * pi * (time - $window_start) / span))
    let last   = length(time) - 1
    let mean_square = integ(weight * differential * differential)[last] / integ(weight)[last]
    let swing  = sqrt(2 * mean_square)
    let swing  = swing + (swing lt 1m) * (1m - swing)
    let runs   = $runs + 1
    set runs   = "$&runs"
    echo "band edge $side run $runs at code $code, measured $measured, swing $&swing V"

    * bracket
    set previous_code  = $last_code
    set previous_swing = $last_swing
    set last_code      = $code
    set last_swing     = "$&swing"
    if swing gt trip_swing
      set above       = $code
      set swing_above = "$&swing"
      * A measured run can land over the trip at a code that a scout, at its
      * coarser step, left under it. That code then leaves the bracket's
      * lower end, so the next step follows the last two runs.
      let code_run  = $code
      let below_run = $below
      if below_run ge code_run
        set below       = 0
        set swing_below = 0
      end
    else
      set below       = $code
      set swing_below = "$&swing"
      if $measured eq 1
        set chosen = $code
        write $record v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out) v(xdut.cmb)
        break
      end
    end
  end

  * An Error line voids the run, so an unsettled search fails the bench.
  if $chosen lt 0
    echo "Error: band edge $side: no calibrated code in $runs runs"
  else
    echo "code_$side = $chosen"
    echo "runs_$side = $runs"
  end
end

.endc
