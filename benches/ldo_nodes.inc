* ==============================================================================
* ldo_nodes.inc  Named nodes of the LDO for the bench checks
* ==============================================================================

.control
set cell_nodes = ( vout vsns xdut.fb xdut.gate xdut.rcc xdut.tail xdut.dtail xdut.da xdut.nbias xdut.pbias xdut.rbs xdut.enb xdut.xst xdut.pa xdut.pc xdut.rl1 xdut.rl2 xdut.rel xdut.ktail xdut.kd xdut.kout xdut.kts xdut.kmid xdut.kg xdut.ksh xdut.kss )
.endc
