tailstart: self-biased load-stage tail from every corner of its initial state
.param supply={vdd} side=1 a_frac=0 b_frac=0 c_frac=0 d_frac=0 n1_frac=0 cs_frac=0

* supply, and the comparator's own supply through a sense source
vdd vdd 0 {supply}
vsense vdd vdd_cmp 0

* comparator with its bias, EN high from the start through 10 kOhm
ven en_s 0 {supply}
ren en_s en 10k
xbias vdd 0 en vbp vbn bor_bias
xcmp vdd_cmp 0 en inp inn vbp out bor_cmp
xclamp vdd 0 en vbp vbn inn out 0 vdd ok pg rst_n bor_clamp

* input held 50 mV clear of 0.4 V on either side, both through 10 kOhm
vinn inn_s 0 0.4
rinn inn_s inn 10k
vinp inp_s 0 {0.4 + side*0.05}
rinp inp_s inp 10k

* input tail replica: one bias unit into the pair's common-source level, times three
xprobe iprobe vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vprobe iprobe 0 0.9

* comparator nodes start at a rail each
.ic v(xcmp.a)={a_frac*supply} v(xcmp.b)={b_frac*supply} v(xcmp.c)={c_frac*supply}
+ v(xcmp.d)={d_frac*supply} v(xcmp.n1)={n1_frac*supply} v(xcmp.cs)={cs_frac*supply}

.control
set num_threads=1
set ratio_worst = 1
set runs = 0

* the corner supply (level 0) and 1.2 V (level 1), each input side, every rail for A, B, C, D and for N1 with CS
foreach level 0 1
  foreach side 1 -1
    set itail_min = 1
    set itail_max = 0
    set early_min = 1
    foreach a 0 1
      foreach b 0 1
        foreach c 0 1
          foreach d 0 1
            foreach n 0 1
              if $level = 1
                alterparam supply=1.2
              end
              alterparam side=$side
              alterparam a_frac=$a
              alterparam b_frac=$b
              alterparam c_frac=$c
              alterparam d_frac=$d
              alterparam n1_frac=$n
              alterparam cs_frac=$n
              reset
              save i(vsense) i(vprobe) v(vdd) v(xcmp.a) v(xcmp.b) v(xcmp.c) v(xcmp.d) v(xcmp.n1) v(xcmp.cs) v(vbp) v(vbn)
              tran 10n 20u 0 100n

              * starting state at 0 and 10 ns
              meas tran a_start find v(xcmp.a) at=10n
              meas tran b_start find v(xcmp.b) at=10n
              meas tran c_start find v(xcmp.c) at=10n
              meas tran d_start find v(xcmp.d) at=10n
              meas tran n1_start find v(xcmp.n1) at=10n
              meas tran cs_start find v(xcmp.cs) at=10n
              let a_zero = v(xcmp.a)[0]
              let b_zero = v(xcmp.b)[0]
              let c_zero = v(xcmp.c)[0]
              let d_zero = v(xcmp.d)[0]
              let n1_zero = v(xcmp.n1)[0]
              let cs_zero = v(xcmp.cs)[0]
              echo "run $level side $side a $a b $b c $c d $d n1,cs $n: at 0 A $&a_zero B $&b_zero C $&c_zero D $&d_zero N1 $&n1_zero CS $&cs_zero"
              echo "run $level side $side a $a b $b c $c d $d n1,cs $n: at 10 ns A $&a_start B $&b_start C $&c_start D $&d_start N1 $&n1_start CS $&cs_start"

              * load-stage tail: comparator current less the input tail, early and settled
              let itail = i(vsense) - 3*i(vprobe)
              meas tran early avg itail from=3u to=5u
              meas tran settled avg itail from=15u to=20u
              meas tran vbp_late find v(vbp) at=20u
              meas tran vbn_late find v(vbn) at=20u
              echo "run $level side $side: tail $&early A early, $&settled A settled, VBP $&vbp_late V, VBN $&vbn_late V"
              let runs = $runs + 1
              set runs = "$&runs"
              if settled < $itail_min
                set itail_min = "$&settled"
              end
              if settled > $itail_max
                set itail_max = "$&settled"
              end
              if early < $early_min
                set early_min = "$&early"
              end
            end
          end
        end
      end
    end
    let side_ratio = 0
    if $itail_max > 0
      let side_ratio = $itail_min/$itail_max
    end
    let early_ratio = 0
    if $itail_max > 0
      let early_ratio = $early_min/$itail_max
    end
    let side_min_na = $itail_min*1e9
    let side_max_na = $itail_max*1e9
    echo "level $level, side $side: settled $&side_min_na to $&side_max_na nA, ratio $&side_ratio, early ratio $&early_ratio"
    if side_ratio < $ratio_worst
      set ratio_worst = "$&side_ratio"
    end
  end
end

* least settled tail current over the most, worse side and supply
let itail_ratio = $ratio_worst
echo "runs = $runs"
echo "itail_ratio = $&itail_ratio"
.endc
.end
