phases: clock generator with the switch and comparator load of the whole ADC
.include ../spice/tgate.sp
.include ../spice/comparator.sp
.include ../spice/flash_comparator.sp
.include ../spice/clkgen.sp

* clock generator supply, measured alone; the loads have their own
vsup vdda 0 {vdd}
vload vload 0 {vdd}

* clk 2 MHz, 1 ns edges through 100 ohm: rising at 0.1 us + k 0.5 us, falling 0.25 us later
vclk clk_s 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclk clk_s clk 100

* pd falls at 1.3 us, in a high clk phase, so the first p1 after release is cut short
vpd pd_s 0 pwl(0 {vdd} 1.2995u {vdd} 1.3005u 0)
rpd pd_s pd 100

xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 clkgen

* switch channels, references and comparator inputs
vmid mid_s 0 0.6
rmid mid_s mid 10
vrp vrefp 0 0.75
vrn vrefn 0 0.45
vip inp 0 0.62
vin inn 0 0.58

* Loads
* Switches that share a phase, a block and a channel voltage are lumped into one tgate
* of their summed width, since their gate capacitance adds. Comparators and the DAC
* decode gates are real instances. Each OTA's CMFB switches on one phase are four
* 0.5 um nMOS and two 1 um pMOS, lumped as a tgate with wn=2u wp=2u.

* p1: SHA track and output reset, even MDAC sampling, odd MDAC amplify, seven OTAs
xl1sha mid mid p1 p1b vload 0 tgate wn=5u wp=10u
xl1s2 mid mid p1 p1b vload 0 tgate wn=9u wp=18u
xl1s4 mid mid p1 p1b vload 0 tgate wn=9u wp=18u
xl1s6 mid mid p1 p1b vload 0 tgate wn=9u wp=18u
xl1a1 mid mid p1 p1b vload 0 tgate wn=4u wp=8u
xl1a3 mid mid p1 p1b vload 0 tgate wn=4u wp=8u
xl1a5 mid mid p1 p1b vload 0 tgate wn=4u wp=8u
xl1o0 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1o1 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1o2 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1o3 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1o4 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1o5 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1o6 mid mid p1 p1b vload 0 tgate wn=2u wp=2u
xl1u1 d1u1 p1 vload vload 0 sg13g2_nand2_1
xl1d1 d1d1 p1 vload vload 0 sg13g2_nand2_1
xl1m1 d1m1 p1 vload vload vload 0 sg13g2_nand3_1
xl1u3 d1u3 p1 vload vload 0 sg13g2_nand2_1
xl1d3 d1d3 p1 vload vload 0 sg13g2_nand2_1
xl1m3 d1m3 p1 vload vload vload 0 sg13g2_nand3_1
xl1u5 d1u5 p1 vload vload 0 sg13g2_nand2_1
xl1d5 d1d5 p1 vload vload 0 sg13g2_nand2_1
xl1m5 d1m5 p1 vload vload vload 0 sg13g2_nand3_1

* p2: SHA hold, odd MDAC sampling, even MDAC amplify, seven OTAs
xl2sha mid mid p2 p2b vload 0 tgate wn=4u wp=8u
xl2s1 mid mid p2 p2b vload 0 tgate wn=9u wp=18u
xl2s3 mid mid p2 p2b vload 0 tgate wn=9u wp=18u
xl2s5 mid mid p2 p2b vload 0 tgate wn=9u wp=18u
xl2a2 mid mid p2 p2b vload 0 tgate wn=4u wp=8u
xl2a4 mid mid p2 p2b vload 0 tgate wn=4u wp=8u
xl2a6 mid mid p2 p2b vload 0 tgate wn=4u wp=8u
xl2o0 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2o1 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2o2 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2o3 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2o4 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2o5 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2o6 mid mid p2 p2b vload 0 tgate wn=2u wp=2u
xl2u2 d2u2 p2 vload vload 0 sg13g2_nand2_1
xl2d2 d2d2 p2 vload vload 0 sg13g2_nand2_1
xl2m2 d2m2 p2 vload vload vload 0 sg13g2_nand3_1
xl2u4 d2u4 p2 vload vload 0 sg13g2_nand2_1
xl2d4 d2d4 p2 vload vload 0 sg13g2_nand2_1
xl2m4 d2m4 p2 vload vload vload 0 sg13g2_nand3_1
xl2u6 d2u6 p2 vload vload 0 sg13g2_nand2_1
xl2d6 d2d6 p2 vload vload 0 sg13g2_nand2_1
xl2m6 d2m6 p2 vload vload vload 0 sg13g2_nand3_1

* p1e: top plates of the SHA and the even MDACs, whose comparators latch on p1eb
xl1esha mid mid p1e p1eb vload 0 tgate wn=2u wp=4u
xl1e2 mid mid p1e p1eb vload 0 tgate wn=2u wp=4u
xl1e4 mid mid p1e p1eb vload 0 tgate wn=2u wp=4u
xl1e6 mid mid p1e p1eb vload 0 tgate wn=2u wp=4u
xc2h inp inn vrefp vrefn p1eb c2h c2hn vload 0 comparator
xc2l inp inn vrefn vrefp p1eb c2l c2ln vload 0 comparator
xc4h inp inn vrefp vrefn p1eb c4h c4hn vload 0 comparator
xc4l inp inn vrefn vrefp p1eb c4l c4ln vload 0 comparator
xc6h inp inn vrefp vrefn p1eb c6h c6hn vload 0 comparator
xc6l inp inn vrefn vrefp p1eb c6l c6ln vload 0 comparator

* p2e: top plates of the odd MDACs; their comparators and the flash latch on p2eb
xl2e1 mid mid p2e p2eb vload 0 tgate wn=2u wp=4u
xl2e3 mid mid p2e p2eb vload 0 tgate wn=2u wp=4u
xl2e5 mid mid p2e p2eb vload 0 tgate wn=2u wp=4u
xc1h inp inn vrefp vrefn p2eb c1h c1hn vload 0 comparator
xc1l inp inn vrefn vrefp p2eb c1l c1ln vload 0 comparator
xc3h inp inn vrefp vrefn p2eb c3h c3hn vload 0 comparator
xc3l inp inn vrefn vrefp p2eb c3l c3ln vload 0 comparator
xc5h inp inn vrefp vrefn p2eb c5h c5hn vload 0 comparator
xc5l inp inn vrefn vrefp p2eb c5l c5ln vload 0 comparator
xf0 inp inn vrefn vrefp p2eb f0 f0n vload 0 flash_comparator
xf1 inp inn vrefp vrefp p2eb f1 f1n vload 0 flash_comparator
xf2 inp inn vrefp vrefn p2eb f2 f2n vload 0 flash_comparator

.control
set num_threads=1
save clk pd vdda p1 p1b p1e p1eb p2 p2b p2e p2eb vsup#branch
tran 0.5n 2.2u

* supply current of the generator in power-down, clk running
let idd = -vsup#branch
meas tran idd_pd avg idd from=0.1u to=1.25u
let idd_pd_na = idd_pd * 1e9

* Edge times
* Every edge time comes from vector arithmetic, not from a measure that can fail: at each
* level the crossings of every sample interval are found and interpolated, and a missing
* edge reads 1 s. Each window starts at a clk edge and holds one edge of every output.
let full = mean(v(vdda))
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let falling = vector(4) * 0
let falling[0] = 1
let falling[2] = 1
let in_pd = (t0 ge 0.05e-6) * (t1 le 1.28e-6)
let toggles = 0
let bad_edges = 0
let rise_max = 0

foreach phase p1 p1b p1e p1eb p2 p2b p2e p2eb
  let s = v($phase)
  let s0 = s[0,n-2]
  let s1 = s[1,n-1]
  foreach percent 10 50 90
    let level = full * $percent / 100
    let cross = (s0 lt level) * (s1 ge level) + (s0 gt level) * (s1 le level)
    let at = t0 + (level - s0) * (t1 - t0) / (s1 - s0 + (1 - cross) * 1e-3)
    let first = vector(4)
    let count = vector(4)
    foreach window 0 1 2 3
      let start = 1.35e-6 + $window * 250e-9
      let hit = cross * (t0 ge start) * (t1 le start + 60e-9)
      let first[$window] = vecmin(hit * at + 1 - hit)
      let count[$window] = mean(hit) * length(hit)
    end
    let first_$percent = first
    let count_$percent = count
  end
  let t50_$phase = first_50
  let ramp_$phase = abs(first_90 - first_10)
  let rise_max = rise_max + (vecmax(ramp_$phase) - rise_max) * (vecmax(ramp_$phase) gt rise_max)
  let bad_edges = bad_edges + mean(abs(count_50 - 1)) * 4
  let level = full / 2
  let cross = (s0 lt level) * (s1 ge level) + (s0 gt level) * (s1 le level)
  let toggles = toggles + mean(cross * in_pd) * length(cross)
end

* Gap and lead per window
* In windows 0 and 2 clk falls, so the p1 group goes off and the p2 group on; in 1 and 3
* it is the other way round.
let off_main_t = falling * t50_p1 + (1 - falling) * t50_p2
let off_main_c = falling * t50_p1b + (1 - falling) * t50_p2b
let off_early_t = falling * t50_p1e + (1 - falling) * t50_p2e
let off_early_c = falling * t50_p1eb + (1 - falling) * t50_p2eb
let on_main_t = falling * t50_p2 + (1 - falling) * t50_p1
let on_main_c = falling * t50_p2b + (1 - falling) * t50_p1b
let on_early_t = falling * t50_p2e + (1 - falling) * t50_p1e
let on_early_c = falling * t50_p2eb + (1 - falling) * t50_p1eb

* max(a, b) = (a + b + |a - b|) / 2, min(a, b) = (a + b - |a - b|) / 2
let off_main_last = (off_main_t + off_main_c + abs(off_main_t - off_main_c)) / 2
let off_main_first = (off_main_t + off_main_c - abs(off_main_t - off_main_c)) / 2
let off_early_last = (off_early_t + off_early_c + abs(off_early_t - off_early_c)) / 2
let off_early_first = (off_early_t + off_early_c - abs(off_early_t - off_early_c)) / 2
let on_main_first = (on_main_t + on_main_c - abs(on_main_t - on_main_c)) / 2
let on_main_last = (on_main_t + on_main_c + abs(on_main_t - on_main_c)) / 2
let on_early_first = (on_early_t + on_early_c - abs(on_early_t - on_early_c)) / 2
let on_early_last = (on_early_t + on_early_c + abs(on_early_t - on_early_c)) / 2
let off_last = (off_main_last + off_early_last + abs(off_main_last - off_early_last)) / 2
let on_first = (on_main_first + on_early_first - abs(on_main_first - on_early_first)) / 2
let on_last = (on_main_last + on_early_last + abs(on_main_last - on_early_last)) / 2

* a missing, doubled or glitching edge spoils every figure
let penalty = 1e3 * bad_edges
let gap_min_ns = vecmin(on_first - off_last) * 1e9 - penalty
let gap_max_ns = vecmax(on_last - off_main_first) * 1e9 + penalty
let lead_min_ns = vecmin(off_main_first - off_early_last) * 1e9 - penalty
let lead_max_ns = vecmax(off_main_last - off_early_first) * 1e9 + penalty
let rise_max_ns = rise_max * 1e9 + penalty
let pd_toggles = toggles

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "lead_min_ns = $&lead_min_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "rise_max_ns = $&rise_max_ns"
echo "pd_toggles = $&pd_toggles"
echo "bad_edges = $&bad_edges"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
