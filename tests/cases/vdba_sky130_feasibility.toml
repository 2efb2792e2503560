# the plan's feasibility point on SKY130 (shared/studies/sky130-feasibility-point.md) in the VDBA's own
# record form, written from the study's table. Devices wider than the gm/ID tables are split into equal
# units (loads 16/2 as two 8/2, replica 24/4 as three 8/4, buffer pair 50/5 as five 10/5, buffer mirror
# 20/10 as two 10/10 and output 80/10 as eight 10/10), the buffer replica 12.5/5 is 10/4 and the clamp
# 1.35/20 is 1/16, each at the same W/L, and the replica's fractional copy and sink (0.94 and 0.75 of a
# unit) are two copy units and one sink unit

[units]
bias_diode_units = 10
bias_output_units = 4
pfet_diode_units = 4
tail_units = 7
reference_copy_units = 4
reference_sink_units = 1
buffer_tail_units = 6
buffer_load_units = 12
replica_copy_units = 2
replica_sink_units = 1
miller_pf = 0.6

[sizes]
bias_nfet = { width_um = 8, length_um = 4, units = 1 }
bias_pfet = { width_um = 1, length_um = 8, units = 1 }
pair = { width_um = 8, length_um = 1, units = 12 }
load = { width_um = 8, length_um = 2, units = 6 }
load_output = { width_um = 8, length_um = 2, units = 6 }
mirror = { width_um = 8, length_um = 9, units = 1 }
mirror_output = { width_um = 8, length_um = 9, units = 1 }
replica = { width_um = 8, length_um = 4, units = 3 }
clamp = { width_um = 1, length_um = 16, units = 1 }
buffer_pair = { width_um = 10, length_um = 5, units = 5 }
buffer_replica = { width_um = 10, length_um = 4, units = 1 }
buffer_mirror = { width_um = 10, length_um = 10, units = 2 }
buffer_output = { width_um = 10, length_um = 10, units = 8 }
