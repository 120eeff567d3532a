* load edges of the droop bench in seconds, also read by satreg.post and the datasheet
.param step_at=2e-3 release_at=3e-3 edge=1e-6
