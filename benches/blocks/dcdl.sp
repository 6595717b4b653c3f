dcdl delay against code in both modes
* cells: dcdl clkdrv
.include header.spice
.include cells.spice

* LOADS
* StrongARM clock input as tail and precharge gates, about 15 fF
.subckt slicer_clock clk vdd vss
XMN vss clk vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMP vdd clk vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
.ends
* one clocked inverter pair, about 1.5 fF
.subckt latch_clock clk vdd vss
XMN vss clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

* Newton alone does not settle the long chains, so source stepping is reached early
.option gminsteps=40

vdd vdd 0 {vdd}
vss vss 0 0

* SOURCE
* one 500 ps pulse per code through the converter output stage
vclock clock 0 pulse(0 {vdd} 100p 40p 40p 460p 20n)
XMP1 line clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 line clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 in line vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 in line vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* CODES
vcoarse0 coarse0 0 0
vcoarse1 coarse1 0 0
vcoarse2 coarse2 0 0
vcoarse3 coarse3 0 0
vcoarse4 coarse4 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vhalf half 0 0

xdut in coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 half out vdd vss dcdl
xwire out vss cparasitic C=2f

* clkdrv with its slicer, latch and divider clock loads
xdrv out sclk sclk_b vdd vss clkdrv
xeven sclk vdd vss slicer_clock
xdiv sclk vdd vss latch_clock
xdiv2 sclk vdd vss latch_clock
xwire_sclk sclk vss cparasitic C=10f
xodd sclk_b vdd vss slicer_clock
xretime1 sclk_b vdd vss latch_clock
xretime2 sclk_b vdd vss latch_clock
xdiv_b sclk_b vdd vss latch_clock
xdiv_b2 sclk_b vdd vss latch_clock
xwire_sclk_b sclk_b vss cparasitic C=10f

.control
setplot const
let supply = @vdd[dc]
let mid = supply/2
set midlevel = $&mid
let delay = vector(32)
let distortion = vector(32)

foreach mode 0 1
  if $mode = 0
    set mname = full
    alter vhalf dc = 0
    let period = 1n
  else
    set mname = half
    alter vhalf dc = $&supply
    let period = 2n
  end

  let sectionindex = 0
  foreach section coarse fine
    let code = 0
    while code < 32
      let bit = 0
      while bit < 5
        let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
        alter v{$section}$&bit dc = $&level
        let bit = bit + 1
      end

      * stop once the pulse is out, guessed from the last two codes
      if code < 2
        let stop = 3.5n + code*0.3n
      else
        let stop = 1.2n + delay[code - 1] + 3*(delay[code - 1] - delay[code - 2])
      end
      tran 5p $&stop 0 5p
      meas tran rise_delay trig v(in) val=$midlevel rise=1 targ v(out) val=$midlevel rise=1
      meas tran fall_delay trig v(in) val=$midlevel fall=1 targ v(out) val=$midlevel fall=1
      set run = $curplot
      setplot const
      let delay[code] = ({$run}.rise_delay + {$run}.fall_delay)/2
      let distortion[code] = {$run}.fall_delay - {$run}.rise_delay
      destroy $run
      let value = delay[code]
      echo "{$mname}_{$section}_delay_$&code = $&value"
      let code = code + 1
    end

    * clear the swept bits before the other section
    let bit = 0
    while bit < 5
      alter v{$section}$&bit dc = 0
      let bit = bit + 1
    end

    let step = delay[1,31] - delay[0,30]
    let range = delay[31] - delay[0]
    let step_min = vecmin(step)
    let step_max = vecmax(step)
    let duty_min = 0.5 + vecmin(distortion)/period
    let duty_max = 0.5 + vecmax(distortion)/period
    echo "{$mname}_{$section}_range = $&range"
    echo "{$mname}_{$section}_step_min = $&step_min"
    echo "{$mname}_{$section}_step_max = $&step_max"
    echo "{$mname}_{$section}_duty_out_min = $&duty_min"
    echo "{$mname}_{$section}_duty_out_max = $&duty_max"
    if sectionindex = 0
      let coarse_range = range
      let delay_min = delay[0]
    else
      let span = range/(coarse_range/31)
      let total = coarse_range + range
      echo "{$mname}_fine_span_units = $&span"
      echo "{$mname}_range = $&total"
      echo "{$mname}_delay_min = $&delay_min"
    end
    let sectionindex = sectionindex + 1
  end
end
.endc
.end
