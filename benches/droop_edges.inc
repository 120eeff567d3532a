* load edges of the droop bench, also read by satreg.post and the datasheet
.param step_at=2m release_at=3m edge=1u
