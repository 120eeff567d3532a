* The injector's current, rebuilt on a copy of the device from its terminal
* voltages, because the extracted core has no device name to probe
EINJS inj_source 0 vddh 0 1
EINJG inj_gate 0 xdut.isu 0 1
EINJD inj_drain 0 xdut.ngate 0 1
VINJ inj_drain inj_sense 0
XINJ inj_sense inj_gate inj_source inj_source sg13_hv_pmos w=1u l=10u ng=1
