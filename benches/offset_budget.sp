* Skifuse offset budget: three clocked reads with the fuse under test near the flip point

* FUSES OF THE FIRST THREE WORDS
* The fuse under test is set by the control block, which benches/offset_budget.py writes.
.param rf0=2k rf1=200k rf2=20k
.param mode = 0
.include benches/column_fixture.sp
.include benches/column_sources.sp

.save v(vdda) v(sentinel) v(dout) v(sae) v(equalise) i(vref_source) @r.xcells.xf2.rbody[i]
.save v(xcol.a) v(xcol.b)
.end
