# the first SKY130 design record, written by necova size sky130 at commit a6fe767; buffer_replica is given as
# that topology drew it, the same size as buffer_pair

[units]
bias_diode_units = 10
bias_output_units = 4
pfet_diode_units = 4
tail_units = 10
reference_copy_units = 2
reference_sink_units = 1
buffer_tail_units = 6
buffer_load_units = 8
replica_copy_units = 4
replica_sink_units = 3
miller_pf = 0.4

[sizes]
bias_nfet = { width_um = 2, length_um = 16, units = 1 }
bias_pfet = { width_um = 5, length_um = 16, units = 1 }
pair = { width_um = 5, length_um = 1, units = 4 }
load = { width_um = 10, length_um = 4, units = 3 }
load_output = { width_um = 10, length_um = 4, units = 3 }
mirror = { width_um = 10, length_um = 4, units = 1 }
mirror_output = { width_um = 10, length_um = 4, units = 1 }
replica = { width_um = 10, length_um = 8, units = 4 }
clamp = { width_um = 1, length_um = 8, units = 1 }
buffer_pair = { width_um = 10, length_um = 8, units = 5 }
buffer_replica = { width_um = 10, length_um = 8, units = 5 }
buffer_mirror = { width_um = 10, length_um = 8, units = 2 }
buffer_output = { width_um = 10, length_um = 4, units = 4 }
