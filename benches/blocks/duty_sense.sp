* duty_sense thresholds in both chop states from DC inputs
* cells: duty_sense strongarm
.include header.spice
.include cells.spice
.include stdcells.spice

.param vcm=0.9 diff=0 chop_level=0

.option klu reltol=2e-3

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK PAIR MEANS AS DC THROUGH THE 1.2 KOHM CML LOAD
* DC inputs start the filter capacitors at their final value, so the 300 ns settling is not simulated
va a_source 0 {vcm+diff/2}
vb b_source 0 {vcm-diff/2}
ra a_source a 1.2k
rb b_source b 1.2k
Xwire_a a 0 cparasitic C=20f
Xwire_b b 0 cparasitic C=20f

* CHOP AND READ CLOCK AT 125 MHZ
.subckt clock_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XN y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
vchop chop_source 0 {vdd*(1-chop_level)}
xchop chop chop_source vdd 0 clock_inverter
vclock clock_source 0 pulse({vdd} 0 2n 50p 50p 3.95n 8n)
xclock clk clock_source vdd 0 clock_inverter
Xwire_clk clk 0 cparasitic C=20f

* SENSOR AND THE LOGIC FLIP-FLOP ON ITS OUTPUT
xsense a b chop clk q vdd 0 duty_sense
Xwire_q q 0 cparasitic C=40f
xflop captured captured_b clk_late q vdd vdd 0 sg13g2_dfrbp_1
vlate clk_late 0 0

.control
let lo = 0
let hi = 0
let mid = 0
let n = 0
let level = 0
foreach cm 0.9 0.6
  foreach state 0 1
    alterparam vcm = $cm
    alterparam chop_level = $state
    let const.lo = -0.01
    let const.hi = 0.01
    let const.n = 0
    while const.n < 10
      let const.mid = (const.lo + const.hi) / 2
      alterparam diff = $&const.mid
      reset
      tran 10p 13n
      let w = (time ge 12.5n) * (time le 12.6n)
      let const.level = mean(v(q) * w) / mean(w)
      if (const.level gt 0.6) eq (1 - $state)
        let const.hi = const.mid
      else
        let const.lo = const.mid
      end
      destroy all
      let const.n = const.n + 1
    end
    let threshold = (const.lo + const.hi) / 2
    if $cm = 0.9
      if $state = 0
        echo threshold_chop0_cm900mv = $&threshold
      else
        echo threshold_chop1_cm900mv = $&threshold
      end
    else
      if $state = 0
        echo threshold_chop0_cm600mv = $&threshold
      else
        echo threshold_chop1_cm600mv = $&threshold
      end
    end
  end
end
.endc
.end
