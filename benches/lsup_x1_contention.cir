lsup_x1 lowest VDD that converts

* SUPPLIES AND INPUT
* A is made from the VDD node, because alter moves only the VDD source and a
* PWL at {vdd} would stay at the corner's level.
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VEDGES edges 0 pwl(0 0 5n 0 5.02n 1 30n 1 30.02n 0 55n 0 55.02n 1)
BA a 0 v = v(vdd) * v(edges)

* ONE COPY PER STARTING LATCH STATE
X0 a y0 vdd vddh 0 lsup_x1
X1 a y1 vdd vddh 0 lsup_x1
C0 y0 0 45f
C1 y1 0 45f
.ic v(x0.n1)={vddh} v(x0.n2)=0 v(y0)=0 v(x1.n1)=0 v(x1.n2)={vddh} v(y1)={vddh}

* BISECTION
* The range from 640 to 960 mV has the result at tt and 25 C near its middle
* and holds every corner's result. A cell that fails at the top or converts at
* the bottom stops the post script with an error, so the range must then be
* moved. The top is tried first, and the bottom only when every point above it
* converted. With 32 steps that is at most 7 transients, the top, 5 halvings
* and the bottom, and the loop stops there whatever happens.
.control
let low_mv = 640
let high_mv = 960
let step_mv = 10
echo "RESULT low_mv $&low_mv"
echo "RESULT high_mv $&high_mv"
echo "RESULT step_mv $&step_mv"

let lo_mv = low_mv
let hi_mv = high_mv
let top_known = 0
let lo_known = 0
let finished = 0
let tries = 0
let most = 7
while finished eq 0 and tries lt most

  * NEXT POINT
  if top_known eq 0
    let try_mv = hi_mv
  else
    if hi_mv - lo_mv gt step_mv
      let try_mv = lo_mv + step_mv * floor((hi_mv - lo_mv) / (2 * step_mv))
    else
      let try_mv = lo_mv
    end
  end

  * TRANSIENT
  * Y is read 20 ns after each edge, long after the latch has settled, so the
  * largest step is 0.5 ns. The corners of VEDGES are breakpoints.
  alter vdd dc = try_mv / 1000
  tran 0.1n 76n 0 0.5n
  meas tran rail find v(vddh) at=1n
  meas tran y0_1 find v(y0) at=25n
  meas tran y0_2 find v(y0) at=50n
  meas tran y0_3 find v(y0) at=75n
  meas tran y1_1 find v(y1) at=25n
  meas tran y1_2 find v(y1) at=50n
  meas tran y1_3 find v(y1) at=75n

  * JUDGEMENT
  let high = 0.9 * rail
  let low = 0.1 * rail
  let converted = 0
  if y0_1 ge high and y0_2 le low and y0_3 ge high and y1_1 ge high and y1_2 le low and y1_3 ge high
    let converted = 1
  end
  let tries = tries + 1
  echo "RESULT tried_mv_$&tries $&try_mv"
  echo "RESULT converted_$&tries $&converted"

  * NEW BRACKET
  if top_known eq 0
    let top_known = 1
    if converted eq 0
      let finished = 1
    end
  else
    if try_mv eq lo_mv
      let lo_known = 1
      if converted eq 1
        let finished = 1
      end
    else
      if converted eq 1
        let hi_mv = try_mv
      else
        let lo_mv = try_mv
        let lo_known = 1
      end
    end
  end
  if hi_mv - lo_mv le step_mv and lo_known eq 1
    let finished = 1
  end

  * Each plot is dropped, so that a measure that finds nothing leaves its name
  * undefined rather than holding the last transient's reading.
  destroy all
end
echo "RESULT tries $&tries"
quit
.endc
.end
