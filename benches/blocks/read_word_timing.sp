rd[7:0] against ck_rx250 at the logic's port, 2:8 deserialiser at 2 Gb/s
* cells: clkdrv div2 demux2
.include header.spice
.include cells.spice
.include stdcells.spice

.option klu
.save v(vdd) v(ck_rx250) v(reference_clock) v(reference_data)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)

* SUPPLY
vdd vdd 0 {vdd}

* SLICER CLOCKS
* 1 GHz pair with rising source crossings at whole nanoseconds, through clkdrv as rx_clock has it
.subckt clock_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XN y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
vclock clock_source 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
vclock_b clock_b_source 0 pulse({vdd} 0 0.975n 50p 50p 450p 1n)
xdrive drive_b clock_source vdd 0 clock_inverter
xdrive_b drive clock_b_source vdd 0 clock_inverter
xclkdrv drive_b drive sclk sclk_b vdd 0 clkdrv
xw_sclk sclk 0 cparasitic c=16f
xw_sclk_b sclk_b 0 cparasitic c=16f

* RESET
vrst rst_n 0 pwl(0 0 4.25n 0 4.3n {vdd})

* SLICER STREAMS
* Serial PRBS7 (x^7 + x^6 + 1) starting 0111100 at 2 Gb/s, even bits on se_r and odd bits on so.
* Both change 0.6 ns after a rising source crossing, about 100 ps after sclk falls, as the
* retiming latch and the odd slicer give them.
veven even_source 0 pwl(0 0
+ 5.575n 0 5.625n {vdd} 7.575n {vdd} 7.625n 0 11.575n 0 11.625n {vdd} 12.575n {vdd} 12.625n 0
+ 13.575n 0 13.625n {vdd} 14.575n {vdd} 14.625n 0 17.575n 0 17.625n {vdd} 21.575n {vdd} 21.625n 0
+ 23.575n 0 23.625n {vdd} 24.575n {vdd} 24.625n 0 27.575n 0 27.625n {vdd} 28.575n {vdd} 28.625n 0
+ 29.575n 0 29.625n {vdd} 31.575n {vdd} 31.625n 0 33.575n 0 33.625n {vdd} 36.575n {vdd} 36.625n 0
+ 37.575n 0 37.625n {vdd} 38.575n {vdd} 38.625n 0 39.575n 0 39.625n {vdd} 40.575n {vdd} 40.625n 0
+ 42.575n 0 42.625n {vdd} 47.575n {vdd} 47.625n 0 48.575n 0 48.625n {vdd} 49.575n {vdd} 49.625n 0
+ 53.575n 0 53.625n {vdd} 56.575n {vdd} 56.625n 0 59.575n 0 59.625n {vdd} 60.575n {vdd} 60.625n 0
+ 62.575n 0 62.625n {vdd} 63.575n {vdd} 63.625n 0 65.575n 0 65.625n {vdd} 67.575n {vdd} 67.625n 0
+ 68.575n 0 68.625n {vdd} 70.575n {vdd} 70.625n 0 71.575n 0 71.625n {vdd} 72.575n {vdd} 72.625n 0
+ 73.575n 0 73.625n {vdd} 75.575n {vdd} 75.625n 0)
vodd odd_source 0 pwl(0 {vdd}
+ 6.575n {vdd} 6.625n 0 7.575n 0 7.625n {vdd} 8.575n {vdd} 8.625n 0 9.575n 0 9.625n {vdd}
+ 11.575n {vdd} 11.625n 0 12.575n 0 12.625n {vdd} 16.575n {vdd} 16.625n 0 17.575n 0 17.625n {vdd}
+ 19.575n {vdd} 19.625n 0 22.575n 0 22.625n {vdd} 24.575n {vdd} 24.625n 0 25.575n 0 25.625n {vdd}
+ 26.575n {vdd} 26.625n 0 28.575n 0 28.625n {vdd} 29.575n {vdd} 29.625n 0 30.575n 0 30.625n {vdd}
+ 33.575n {vdd} 33.625n 0 34.575n 0 34.625n {vdd} 37.575n {vdd} 37.625n 0 39.575n 0 39.625n {vdd}
+ 41.575n {vdd} 41.625n 0 43.575n 0 43.625n {vdd} 44.575n {vdd} 44.625n 0 45.575n 0 45.625n {vdd}
+ 46.575n {vdd} 46.625n 0 47.575n 0 47.625n {vdd} 48.575n {vdd} 48.625n 0 49.575n 0 49.625n {vdd}
+ 56.575n {vdd} 56.625n 0 62.575n 0 62.625n {vdd} 63.575n {vdd} 63.625n 0 68.575n 0 68.625n {vdd}
+ 70.575n {vdd} 70.625n 0 74.575n 0 74.625n {vdd} 75.575n {vdd} 75.625n 0)
xeven1 even_b even_source vdd 0 sg13g2_inv_1
xeven2 se_r even_b vdd 0 sg13g2_inv_1
xodd1 odd_b odd_source vdd 0 sg13g2_inv_1
xodd2 so odd_b vdd 0 sg13g2_inv_1
xw_se_r se_r 0 cparasitic c=4f
xw_so so 0 cparasitic c=4f

* DESERIALISER 2:8, AS RX_PATH PLACES IT
xdv1 sclk sclk_b rst_n ck_rx500 ck_rx500_b vdd 0 div2
xdv2 ck_rx500 ck_rx500_b rst_n ck_rx250 ck_rx250_b vdd 0 div2
xe1 se_r ck_rx500 ck_rx500_b e0 e1 vdd 0 demux2
xo1 so ck_rx500 ck_rx500_b o0 o1 vdd 0 demux2
xe2a e0 ck_rx250 ck_rx250_b rd0 rd4 vdd 0 demux2
xe2b e1 ck_rx250 ck_rx250_b rd2 rd6 vdd 0 demux2
xo2a o0 ck_rx250 ck_rx250_b rd1 rd5 vdd 0 demux2
xo2b o1 ck_rx250 ck_rx250_b rd3 rd7 vdd 0 demux2
xw_ck_rx500 ck_rx500 0 cparasitic c=8f
xw_ck_rx500_b ck_rx500_b 0 cparasitic c=8f
xw_ck_rx250 ck_rx250 0 cparasitic c=12f
xw_ck_rx250_b ck_rx250_b 0 cparasitic c=12f
xw_e0 e0 0 cparasitic c=4f
xw_e1 e1 0 cparasitic c=4f
xw_o0 o0 0 cparasitic c=4f
xw_o1 o1 0 cparasitic c=4f

* LOGIC INPUTS
* one kit flip-flop D pin and 10 fF of wire on each rd net, clocked by ck_rx250 as in the lane
xrd0 rdq0 rdq0_b ck_rx250 rd0 rst_n vdd 0 sg13g2_dfrbp_1
xrd1 rdq1 rdq1_b ck_rx250 rd1 rst_n vdd 0 sg13g2_dfrbp_1
xrd2 rdq2 rdq2_b ck_rx250 rd2 rst_n vdd 0 sg13g2_dfrbp_1
xrd3 rdq3 rdq3_b ck_rx250 rd3 rst_n vdd 0 sg13g2_dfrbp_1
xrd4 rdq4 rdq4_b ck_rx250 rd4 rst_n vdd 0 sg13g2_dfrbp_1
xrd5 rdq5 rdq5_b ck_rx250 rd5 rst_n vdd 0 sg13g2_dfrbp_1
xrd6 rdq6 rdq6_b ck_rx250 rd6 rst_n vdd 0 sg13g2_dfrbp_1
xrd7 rdq7 rdq7_b ck_rx250 rd7 rst_n vdd 0 sg13g2_dfrbp_1
xw_rd0 rd0 0 cparasitic c=10f
xw_rd1 rd1 0 cparasitic c=10f
xw_rd2 rd2 0 cparasitic c=10f
xw_rd3 rd3 0 cparasitic c=10f
xw_rd4 rd4 0 cparasitic c=10f
xw_rd5 rd5 0 cparasitic c=10f
xw_rd6 rd6 0 cparasitic c=10f
xw_rd7 rd7 0 cparasitic c=10f

* KNOWN ANSWER
* Ideal 4 ns clock with falls at 2.01 ns + 4k ns and rises 2 ns later. Over each 16 ns the
* data rises 150 ps and 1750 ps after a fall and falls 2400 ps and 300 ps after one, so it
* lies 250 ps before and 400 ps after a rising edge.
vreference_clock reference_clock 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)
vreference_data reference_data 0 pwl(0 0 2.15n 0 2.17n {vdd} 4.40n {vdd} 4.42n 0
+ 7.75n 0 7.77n {vdd} 10.30n {vdd} 10.32n 0 16n 0) r=0

.control
* against a 10 ps maximum step at typical, 20 ps moved no rd delay by as much as 1 ps
tran 10p 77n 0 20p

* THRESHOLD AND WINDOW
* Edges count from the first clock fall after 10 ns, once the dividers run and the first
* words have reached rd.
let half = mean(v(vdd)) / 2
let start = 10e-9
let points = length(time) - 1
let word_low = 1
let word_high = -1
let word_nearest = 1

foreach clock reference_clock ck_rx250
  strcmp is_word $clock ck_rx250
  if $is_word eq 0
    set names = ( rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 )
  else
    set names = ( reference_data )
  end

  * CLOCK EDGES
  let late = time[1, points] ge start
  let above = v($clock) gt half
  let new = above[1, points]
  let old = above[0, points - 1]
  let clock_falls = nint(mean(((old - new) gt 0.5) * late) * points)
  let clock_rises = nint(mean(((new - old) gt 0.5) * late) * points)
  if clock_falls < 15 or clock_rises < 15
    echo "error: $clock has $&clock_falls falls and $&clock_rises rises after the start"
  end
  let fall_at = vector(clock_falls)
  let rise_at = vector(clock_rises)
  let k = 1
  while k le clock_falls
    meas tran clock_edge when v($clock)=$&half fall=$&k td=$&start
    let fall_at[k - 1] = clock_edge
    let k = k + 1
  end
  let k = 1
  while k le clock_rises
    meas tran clock_edge when v($clock)=$&half rise=$&k td=$&start
    let rise_at[k - 1] = clock_edge
    let k = k + 1
  end
  let first_fall = fall_at[0]
  let late = time[1, points] ge first_fall

  * DATA EDGES
  * each change against the latest clock fall before it and the nearest clock rise
  foreach name $names
    let above = v($name) gt half
    let new = above[1, points]
    let old = above[0, points - 1]
    foreach direction rise fall
      strcmp is_fall $direction fall
      if $is_fall eq 0
        let edges = nint(mean(((old - new) gt 0.5) * late) * points)
      else
        let edges = nint(mean(((new - old) gt 0.5) * late) * points)
      end
      if edges < 3
        echo "error: $name has $&edges edges of direction $direction after the first $clock fall"
      end
      let low = 1
      let high = -1
      let nearest = 1
      let k = 1
      while k le edges
        meas tran crossing when v($name)=$&half $direction=$&k td=$&first_fall
        let delay = crossing - vecmax(fall_at * (fall_at le crossing))
        let distance = vecmin(abs(rise_at - crossing))
        if delay lt low
          let low = delay
        end
        if delay gt high
          let high = delay
        end
        if distance lt nearest
          let nearest = distance
        end
        let k = k + 1
      end
      let low_ps = low * 1e12
      let high_ps = high * 1e12
      let nearest_ps = nearest * 1e12
      echo {$name}_{$direction}s = $&edges
      echo {$name}_{$direction}_clock_to_q_min_ps = $&low_ps
      echo {$name}_{$direction}_clock_to_q_max_ps = $&high_ps
      echo {$name}_{$direction}_to_rising_edge_min_ps = $&nearest_ps
      if $is_word eq 0
        if low lt word_low
          let word_low = low
        end
        if high gt word_high
          let word_high = high
        end
        if nearest lt word_nearest
          let word_nearest = nearest
        end
      else
        if $is_fall eq 0
          let expected = vector(3) * 0 + 300
          let expected[1] = 2400
          let expected[2] = 400
        else
          let expected = vector(3) * 0 + 150
          let expected[1] = 1750
          let expected[2] = 250
        end
        let misses = (abs(low_ps - expected[0]) gt 1) + (abs(high_ps - expected[1]) gt 1)
        let misses = misses + (abs(nearest_ps - expected[2]) gt 1)
        if misses > 0
          echo "error: the known answer's {$direction}s read $&low_ps, $&high_ps and $&nearest_ps ps"
        end
      end
    end
  end
end

* WORD FIGURES
let word_low_ps = word_low * 1e12
let word_high_ps = word_high * 1e12
let word_nearest_ps = word_nearest * 1e12
echo rd_clock_to_q_min_ps = $&word_low_ps
echo rd_clock_to_q_max_ps = $&word_high_ps
echo rd_to_rising_edge_min_ps = $&word_nearest_ps
if word_nearest_ps lt 300
  echo "error: an rd bit changes $&word_nearest_ps ps from a rising ck_rx250 edge"
end
.endc
.end
