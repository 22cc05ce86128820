* estimated wire loads of the tap slices at 1x
.param wire_slice=0.15f
