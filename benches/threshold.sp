* Skifuse read threshold: one column, bisection on the fuse under test

* FUSES OF THE FIRST THREE WORDS
.param rf0=2k rf1=200k rf2=20k
.param mode = 0
.include benches/column_fixture.sp
.include benches/column_sources.sp

* Order 1 reads intact then blown before the cell under test; orders = 2 repeats the
* bisection after blown then intact, for the history shift.
.param orders = 1
.csparam orders = {orders}
.csparam mode = {mode}

* Only ports and nets that the column's layout labels, so the extracted column reads alike.
.save v(vdda) v(sentinel) v(dout) v(sae) v(equalise) v(bl) v(rl) i(vref_source) @r.xcells.xf2.rbody[i]
.save v(xcol.a) v(xcol.b) v(xcol.dc) v(xcol.dr) v(xcol.sc1) v(xcol.sc2) v(xcol.sr1) v(xcol.sr2)
.save v(xcol.sc3) v(xcol.sr3) v(xcol.nc) v(xcol.nr)

.control
set wr_singlescale
set wr_vecnames
echo "orders $&orders" > threshold_steps.txt
echo "mode $&mode" >> threshold_steps.txt

* The bracket follows the reference: half at margin low, twice at margin high.
let scale = 1
if mode = 1
  let scale = 0.5
end
if mode = 2
  let scale = 2
end

* BISECTION
* Each step is a new transient of three reads; the third reads the fuse under test (word 2).
* The strobe figures come from the last step of order 1, within one step of the flip point.
* benches/read_measure.py checks every step and prints the figures.
foreach order 1 2
  if $order <= orders
    if $order = 1
      alter r.xcells.xf0.rbody = 2e3
      alter r.xcells.xf1.rbody = 200e3
    else
      alter r.xcells.xf0.rbody = 200e3
      alter r.xcells.xf1.rbody = 2e3
    end
    let rlo = 10e3*scale
    let rhi = 40e3*scale
    let k = 0
    while k < 9
      if k = 0
        let rr = rlo
      else
        if k = 1
          let rr = rhi
        else
          let rr = sqrt(rlo*rhi)
        end
      end
      alter r.xcells.xf2.rbody = $&rr
      tran 0.2n 130n
      if v(sentinel)[0] lt 0.99*v(vdda)[0]
        echo "threshold: the operating point came from the transient fallback, no figure"
        quit 1
      end
      meas tran dq find v(dout) at=128n
      meas tran vq find v(vdda) at=128n
      let tend = time[length(time)-1]
      echo "step $order $&k $&rr $curplot $&tend $&dq $&vq" >> threshold_steps.txt
      if ($order = 1) and (k = 8)
        wrdata threshold_final.txt v(vdda) v(sae) v(equalise) v(bl) v(rl) i(vref_source) @r.xcells.xf2.rbody[i] v(xcol.a) v(xcol.b) v(xcol.dc) v(xcol.dr) v(xcol.sc1) v(xcol.sc2) v(xcol.sr1) v(xcol.sr2) v(xcol.sc3) v(xcol.sr3) v(xcol.nc) v(xcol.nr)
        echo "final $curplot" >> threshold_steps.txt
      end
      if k > 1
        if dq > vq/2
          let rhi = rr
        else
          let rlo = rr
        end
      end
      let k = k + 1
    end
    echo "bracket $order $&rlo $&rhi" >> threshold_steps.txt
  end
end
.endc
.end
