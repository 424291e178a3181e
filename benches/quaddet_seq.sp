quaddet sequence check bench
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/quaddet.sp
.param freq=3.075g amp=0.4 lead=1 qerr=0 below=0.2 rsrc=200
.option method=trap

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vlo vlow 0 0.3
vhi vhigh 0 {vdd-0.3}
vtn vtune 0 0.6

* TANK SOURCES
* The tank DC sits below vdd. lead = 1 puts Q 90 + qerr degrees behind I, lead = -1 the same amount ahead.
* rsrc is about the single-ended tank resistance at resonance.
vsi si 0 sin({vdd-below} {amp} {freq} 0 0 0)
vsib sib 0 sin({vdd-below} {amp} {freq} 0 0 180)
vsq sq 0 sin({vdd-below} {amp} {freq} 0 0 {-lead*(90+qerr)})
vsqb sqb 0 sin({vdd-below} {amp} {freq} 0 0 {180-lead*(90+qerr)})
rsi si i {rsrc}
rsib sib ib {rsrc}
rsq sq q {rsrc}
rsqb sqb qb {rsrc}

* LOGIC
* The comparator stays idle, so the supply current is that of the buffers, detector and flops.
vclk clkr 0 0
vchop chopr 0 0
vsel selr 0 0
ven enr 0 {vdd}
rclk clkr clk 100
rchop chopr chop 100
rsel selr sel 100
ren enr en 100

xdet i ib q qb vtune vlow vhigh clk chop sel en out seqok vdd 0 quaddet
cout out 0 5f
cseq seqok 0 10f

.control
set results = quaddet_seq_results.txt
echo "# quaddet sequence check" > $results

* SEQUENCE AND QUADRATURE ERROR
* seqok is read over the last 3 ns of each 6 ns run. Its minimum and maximum show whether it holds.
* The lower frequency end is run in quadrature only.
foreach f 3.075e9 2.925e9
  foreach a 0.4 0.65
    foreach l 1 -1
      if $f = 3.075e9
        set errors = ( 0 20 -20 )
      else
        set errors = ( 0 )
      end
      foreach e $errors
        alterparam freq = $f
        alterparam amp = $a
        alterparam lead = $l
        alterparam qerr = $e
        reset
        tran 4p 6n
        meas tran seq_min min v(seqok) from=3n to=6n
        meas tran seq_max max v(seqok) from=3n to=6n
        meas tran supply avg i(vsup) from=3n to=6n
        let supply_ua = -supply*1e6
        if $l = 1
          set leader = I
        else
          set leader = Q
        end
        echo "freq_hz $f amp_v $a leads $leader qerr_deg $e seqok_min_v $&seq_min seqok_max_v $&seq_max supply_ua $&supply_ua" >> $results
      end
    end
  end
end

* ENABLE LOW
alterparam freq = 3.075e9
alterparam amp = 0.65
alterparam lead = 1
alterparam qerr = 0
reset
alter ven dc = 0
tran 4p 4n
meas tran off_max max v(seqok) from=2n to=4n
echo "en_low seqok_max_v $&off_max" >> $results
.endc
.end
