* satreg start-up: injector into ngate, released once the isu copy of I0 runs
.subckt satreg_startup vddh isu ngate vss

XCHOLD isu vss cap_cmim w=8u l=8u $ about 100 fF, six times the injector gate
XINJ ngate isu vddh vddh sg13_hv_pmos w=1u l=10u ng=1 $ W/L 0.1, leaks 60 fA into ngate at ff_hot
XLEAK isu vss vss vss sg13_hv_nmos w=50u l=0.45u ng=5 $ off device, 2x the dead-state pull-up on isu, 0.4 nA at ff_hot

.ends satreg_startup
