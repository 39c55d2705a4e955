Hublume cdac alone: plate capacitances to the top plate from an ac analysis

* benches/model.py runs this deck and turns the capacitances into the model's weights. The top
* plate is driven and every bottom plate held, so that each plate's current is its capacitance to
* the top plate and the top plate's current is the array's whole top-plate capacitance. The
* sources have no resistance, because a series resistance would put the bottom plates' own
* parasitics into the reading. The array is linear, so its operating point and the frequency
* do not enter. model.py places the core's instances that precede its array ahead of xarray,
* unconnected, so that a seed draws the same unit mismatch here as in the core.

vtop top 0 dc {vcm} ac 1
vb10 b10 0 0
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xarray top b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac

.control
set num_threads=1
ac lin 1 100k 100k

* capacitances in fF, as charge over the top plate's swing
let scale = 1e15/(2*pi*100e3)
let top_ff = -scale*imag(i(vtop))
echo "top_ff = $&top_ff"
foreach plate 10 9 8 7 6 5 4 3 2 1 0
  let plate_ff = scale*imag(i(vb$plate))
  echo "plate_b{$plate}_ff = $&plate_ff"
end
.endc
.end
