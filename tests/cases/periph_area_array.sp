* periph_area test: two tiles
.subckt vhr_array A B VSS
XT0 A B VSS vhr_tile4x4
XT1 A B VSS vhr_tile4x4
.ends vhr_array
