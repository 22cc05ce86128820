* tap slice wire loads doubled, the layout study
.param wire_slice=0.3f
