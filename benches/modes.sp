* Skifuse read modes: one column reads 8, 13, 30 and 50 kOhm fuses in one mode

.param rf0=200k rf1=8k rf2=2k
.param mode = 0
.include benches/column_fixture.sp
.include benches/column_sources.sp

.save v(vdda) v(sentinel) v(dout)
.csparam mode = {mode}

.control
let reference = 20e3
if mode = 1
  let reference = 10e3
end
if mode = 2
  let reference = 40e3
end

* READS
* Each fuse under test (word 1) follows a read of a 2 kOhm or 200 kOhm fuse (word 0) that
* gives the opposite bit, so every right answer is an edge of dout. Both reads are counted.
let correct = 0
let reads = 0
foreach fuse 8e3 13e3 30e3 50e3
  let expected = $fuse gt reference
  let preset = 2e3
  if expected = 0
    let preset = 200e3
  end
  alter r.xcells.xf0.rbody = $&preset
  alter r.xcells.xf1.rbody = $fuse
  tran 0.2n 110n
  if v(sentinel)[0] lt 0.99*v(vdda)[0]
    echo "modes: the operating point came from the transient fallback, no figure"
    quit 1
  end
  let tend = time[length(time)-1]
  if tend lt 109.9e-9
    echo "modes: the run stopped at $&tend s, no figure"
    quit 1
  end
  meas tran first find v(dout) at=53n
  meas tran second find v(dout) at=108n
  meas tran vq find v(vdda) at=108n
  let levels = vector(2)
  let levels[0] = first
  let levels[1] = second
  let wanted = vector(2)
  let wanted[0] = 1 - expected
  let wanted[1] = expected
  let k = 0
  while k < 2
    let level = levels[k]
    let want = wanted[k]
    let full = (level gt 0.9*vq) or (level lt 0.1*vq)
    let right = ((level gt vq/2) eq want) and full
    let correct = correct + right
    let reads = reads + 1
    let ohms = preset
    if k = 1
      let ohms = $fuse
    end
    echo "read mode $&mode fuse $&ohms dout $&level expected $&want right $&right"
    let k = k + 1
  end
end
echo "reads = $&reads"
echo "bits_correct = $&correct"
.endc
.end
