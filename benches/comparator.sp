StrongARM comparator bench
* ==============================================================================
* comparator.sp   Comparator offset, delay, decisions and current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vddc    vddc    0       {vdd}

* 250 MHz, first rising edge at 2 ns
Vclk    clkin   0       pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
Xclk    clk     clkin   vdd     0       sg13g2_buf_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The pattern flips the differential sign during every second precharge,
* so dec toggles on every evaluation from 6 ns on.
Vcm     cm      0       dc 0.25
Vdif    dif     0       dc 2m
Vos     os      0       dc 0
Vsq     sq      0       pulse(-1 1 4.2n 100p 100p 3.9n 8n)
Bp      sp      0       v = v(cm) + v(sq)*v(dif)/2 + v(os)/2
Bn      sn      0       v = v(cm) - v(sq)*v(dif)/2 - v(os)/2
Rp      sp      inp     1k
Rn      sn      inn     1k

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

Xdut    vddc    0       clk     inp     inn     dec     hq_comparator
Xload   decbuf  dec     vdd     0       sg13g2_buf_1

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* The delay is the time that dec spends on its old side after the clock
* edge, so a comparator that never decides reads a whole period instead of
* failing the measurement. The offset comes from a bisection of 14 steps
* over 40 mV (2.4 uV resolution), one short transient per step, reading
* the decision made at the 6 ns edge and held until 9.9 ns.
.control
save clk dec vdd vddc#branch
set idd_worst = 0
set correct_name = correct_low
set offset_name = offset_low_mv
set delay_name = delay_low_ps
foreach common 0.25 0.70

  * pattern run
  alter vcm dc = $common
  alter vdif dc = 2m
  alter vos dc = 0
  tran 5p 22n
  let half = 0.5*v(vdd)[0]
  set half = $&half
  meas tran q1 find v(dec) at=9.9n
  meas tran q2 find v(dec) at=13.9n
  meas tran q3 find v(dec) at=17.9n
  meas tran q4 find v(dec) at=21.9n
  let correct = (q1 gt half) + (q2 lt half) + (q3 gt half) + (q4 lt half)
  echo "$correct_name = $&correct"
  let below = v(dec) lt $half
  let above = v(dec) gt $half
  meas tran edge_rise when v(clk)=$half rise=2
  meas tran edge_fall when v(clk)=$half rise=3
  meas tran t_rise integ below from=$&edge_rise to=9.9n
  meas tran t_fall integ above from=$&edge_fall to=13.9n
  meas tran iavg avg i(vddc) from=2n to=22n
  let delay = 1e12*max(t_rise, t_fall)
  echo "$delay_name = $&delay"
  let idd = max(-1e6*iavg, $idd_worst)
  set idd_worst = $&idd

  * offset bisection
  alter vdif dc = 0
  set low = -20m
  set high = 20m
  repeat 14
    let middle = ($low + $high)/2
    set middle = $&middle
    alter vos dc = $middle
    tran 5p 10n
    meas tran qd find v(dec) at=9.9n
    if qd gt $half
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset = 500*($low + $high)
  echo "$offset_name = $&offset"
  set correct_name = correct_high
  set offset_name = offset_high_mv
  set delay_name = delay_high_ps
end
echo "idd_ua = $idd_worst"
.endc

.end
