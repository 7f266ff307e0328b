f0_step: gm3 integrator unity-gain frequency at every f0 code 40..127
* gm3_core (gm3 array and C2) loaded on V2 by what the filter puts there:
* gm4's gates (gm_array7 on the same code), a cm_ctrl, the gm2-sized dummy
* at QCODE 32 with its hold, and the estimated wire load. gm4's drains sit
* on one node held at the trip point by a second cm_ctrl, as V1 holds them.
* One ngspice run a sample: the code sources are altered in a .control loop
* (no reset, so the sample's mismatch is kept), AC at each code, f0 where
* |v(outp,outn) / v(inp,inn)| = 1, then code 72 again at the end. The AC
* points are those of 'ac dec 100 150k 1.5Meg'; after the first code only
* five of them around the crossing are run (see the loop).
* Prints (schematic): max_step_pct, min_step_pct (step k = 100 (f0(k) /
* f0(k-1) - 1) over k = 41..127), f0_40_khz, f0_127_khz, f0_72_first_khz,
* f0_72_last_khz, and f0_ratio_127_40 = f0(127) / f0(40) (127/40 = 3.175 if
* the node capacitance did not move with the code; the on units' gates,
* about four times an off unit's, pull it down). Each code's f0 is also
* echoed as 'f0_at_code CODE KHZ' (no figure: tools/datasheet_plots.py reads it).
.include $ROOT/spice/filter.spice

Vdd vdd 0 {vdd}

* VDDT and VCM from the tuned rail, IREF 1 uA sunk from its pin
Iref iref 0 1u
Xrail vdd 0 iref vddt vcm tuned_rail

* Input: CM = VCM, AC 1 V differential, through 1 kohm a side. A slow DC
* servo (0.16 Hz, bench only) sets the input's differential DC so that the
* integrator's output sits at zero differential (in the filter, the
* resonator loop does this); it does not act at the measured frequencies.
Rfb v2p fb 1Meg
Cfb fb fbn 1u
Rfbn v2n fbn 1Meg
Esvp sp 0 vol='v(vcm) + 0.5*v(fb,fbn)'
Esvn sn 0 vol='v(vcm) - 0.5*v(fb,fbn)'
Vsp sp2 sp dc 0 ac 0.5
Vsn sn2 sn dc 0 ac 0.5 180
Rsp sp2 inp 1k
Rsn sn2 inn 1k
XWIP inp 0 cparasitic c=50f
XWIN inn 0 cparasitic c=50f

* f0 code: VDD/0 sources through 1 kohm (the code lines' drivers); the
* .control loop alters the levels. gm4's gates take the same code.
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vc4 c4s 0 0
Vc5 c5s 0 0
Vc6 c6s 0 0
Vcb0 cb0s 0 {vdd}
Vcb1 cb1s 0 {vdd}
Vcb2 cb2s 0 {vdd}
Vcb3 cb3s 0 {vdd}
Vcb4 cb4s 0 {vdd}
Vcb5 cb5s 0 {vdd}
Vcb6 cb6s 0 {vdd}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Rc5 c5s c5 1k
Rc6 c6s c6 1k
Rcb0 cb0s cb0 1k
Rcb1 cb1s cb1 1k
Rcb2 cb2s cb2 1k
Rcb3 cb3s cb3 1k
Rcb4 cb4s cb4 1k
Rcb5 cb5s cb5 1k
Rcb6 cb6s cb6 1k
Rd0 c0s d0 1k
Rd1 c1s d1 1k
Rd2 c2s d2 1k
Rd3 c3s d3 1k
Rd4 c4s d4 1k
Rd5 c5s d5 1k
Rd6 c6s d6 1k
Rdb0 cb0s db0 1k
Rdb1 cb1s db1 1k
Rdb2 cb2s db2 1k
Rdb3 cb3s db3 1k
Rdb4 cb4s db4 1k
Rdb5 cb5s db5 1k
Rdb6 cb6s db6 1k
* QCODE 32 for the gm2 dummy
Vq5 q5s 0 {vdd}
Vq0 q0s 0 0
Rq5 q5s q5 1k
Rq0 q0s q0 1k
Rqb5 q0s qb5 1k
Rqb0 q5s qb0 1k

* the block
XDUT inp inn v2p v2n c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 vddt 0 gm3_core
* its load on V2, as in the filter
XG4 v2p v2n w1 w1 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vddt 0 gm_array7
XCMW w1 w1 vddt 0 cm_ctrl
XCM2 v2p v2n vddt 0 cm_ctrl
XD2 v2p v2n xd xd q0 q0 q0 q0 q0 q5 qb0 qb0 qb0 qb0 qb0 qb5 vddt 0 gm_array6
XDH xd xd xd xd vddt 0 vddt 0 gm_bit units=16
XW2P v2p 0 cparasitic c=50f
XW2N v2n 0 cparasitic c=50f

* Starting guesses for the operating point at every code (typ values); they
* do not move the solution. Each code's op starts from them again (an op
* right after an op takes as many iterations). IREF, the one node fed by a
* current, and the rail's inner nodes need them too: without them plain
* Newton's solution runs to NaN from IREF (seen with gminsteps=0), even at
* the last op's solution, and each code's op takes dynamic gmin stepping from
* zero (about 220 iterations on the extracted core); with them, plain Newton
* takes about 35, over mismatch samples too (without the rail's inner nodes
* it failed at one schematic sample, whose input offset is 46 mV). At
* slow_cold (schematic) each code still falls back to gmin stepping.
.nodeset v(iref)=0.841 v(vddt)=0.81 v(vcm)=0.364 v(inp)=0.364
+ v(inn)=0.364 v(v2p)=0.36 v(v2n)=0.36 v(fb)=0.36 v(fbn)=0.36 v(w1)=0.36
+ v(xd)=0.367 v(xrail.pg)=0.810 v(xrail.x0.vref)=0.813 v(xrail.x0.x)=0.807
+ v(xrail.x0.a)=0.569 v(xrail.x0.b)=0.570 v(xrail.x0.n1)=0.275
+ v(xrail.x0.n2)=0.276 v(xrail.x0.t)=0.232 v(xrail.x0.nb)=0.183

* KLU in place of Sparse 1.3: with Sparse, ordering the matrix again at
* every code's op took about 11 of the 49 CPU-s of a seed on the extracted
* core at typ (nominal, ngspice rusage); with KLU, 0.3 s. Every code's f0
* moved by at most 0.0005% against Sparse's, each op converging within its
* tolerance on another path (typ nominal and samples 1-2, slow_cold nominal,
* both views; the planted layout fault at typ). At slow_cold, where every
* code's op falls back to gmin stepping with either solver, KLU warned of a
* singular matrix inside 3 (schematic) and 5 (extracted) of the 89 ops,
* Sparse inside 1 and 0; every op then converged, with the same figures.
.options klu

.control
set num_threads=1
* only what the figures need: no node vectors of the AC points kept
save v2p v2n inp inn
* The code lines' level: VDD's own value, read from the source (no op needed)
let vd = @vdd[dc]
set vdl = "$&vd"
set fprev = "0"
set fwin = "0"
set smax = "-1e9"
set smin = "1e9"
set f72a = "0"
foreach code 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 72
  let rem = $code
  let k = 0
  while k < 7
    let bit = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let lv = bit*$vdl
    let lvb = (1 - bit)*$vdl
    alter vc$&k dc = $&lv
    alter vcb$&k dc = $&lvb
    let k = k + 1
  end
* The frequency grid is the full sweep's, 'ac dec 100 150k 1.5Meg': point n
* at 150 kHz * 10^(n/100), n = 0..100, and f0 is interpolated between the
* two grid points around |H| = 1, so only those two points set it. The
* first code takes the full sweep; each later one sweeps five points of the
* same grid, n0-1..n0+3, where grid point n0 is the last at or below the
* f0 just measured (or code 72's first f0 for code 72 again). The crossing
* must lie past the window's second point: ngspice's 'meas ... when' takes
* its starting side at a sweep's second point, and for a crossing between
* the first two it gave f0 0.07% off the full sweep's (planted layout fault,
* codes 88, 104 and 120). So the window holds any step from 0 to +4.7% (the
* steps are 0.6-2.4%). |H| falls at every grid step of every code (checked
* on the full sweeps at typ: schematic sample 1, extracted nominal), so a
* window that starts above 1 and ends below 1 holds the full sweep's first
* falling crossing. Otherwise (or if the window is short of its five
* points) the code takes the full sweep.
  set full = "1"
  if $fwin > 0
    let n0 = floor(100*log10($fwin*1e3/150e3))
    let na = n0 - 1
    let nb = n0 + 3
    if na < 0
      let na = 0
    end
    if nb > 100
      let nb = 100
    end
    let nw = nb - na + 1
* the start as text, kHz with seven decimals ('$&' alone prints six digits,
* and the start must be the grid's own point; '$dot' and '$kk' end names)
    let gk = 150*10^(na/100)
    let gi = floor(gk)
    let gr = gk - gi
    set dot = "."
    set kk = "k"
    set fs = "$&gi$dot"
    let j = 0
    while j < 7
      let gr = 10*gr
      let dg = floor(gr)
      let gr = gr - dg
      set fs = "$fs$&dg"
      let j = j + 1
    end
    set fs = "$fs$kk"
* the stop half a grid step past point nb
    let fe = 150e3*10^((nb + 0.5)/100)
    set fe = "$&fe"
    set nw = "$&nw"
    ac dec 100 $fs $fe
    let h = mag(v(v2p,v2n)/v(inp,inn))
    let nh = length(h)
    if nh = $nw
      if h[0] > 1
        if h[1] > 1
          if h[nh - 1] < 1
            set full = "0"
          end
        end
      end
    end
    if $full = 1
      echo "f0_step: code $code: crossing not between the second and last points of the narrow sweep, full sweep"
      destroy all
    end
  end
  if $full = 1
    ac dec 100 150k 1.5Meg
    let h = mag(v(v2p,v2n)/v(inp,inn))
  end
  meas ac fu when h=1 fall=1
  let fk = fu/1e3
  if $fprev > 0
    let st = 100*(fk/$fprev - 1)
    if $code > 40
      if st > $smax
        set smax = "$&st"
      end
      if st < $smin
        set smin = "$&st"
      end
    end
  end
  set fprev = "$&fk"
  set fwin = "$&fk"
  echo "f0_at_code $code $&fk"
  if $code = 40
    echo "f0_40_khz = $&fk"
    set f40 = "$&fk"
  end
  if $code = 72
    if $f72a = 0
      set f72a = "$&fk"
      echo "f0_72_first_khz = $&fk"
    end
  end
  if $code = 127
    echo "f0_127_khz = $&fk"
    let rt = fk/$f40
    echo "f0_ratio_127_40 = $&rt"
    set fprev = "0"
    set fwin = "$f72a"
  end
  destroy all
end
echo "f0_72_last_khz = $fprev"
echo "max_step_pct = $smax"
echo "min_step_pct = $smin"
.endc
.end
