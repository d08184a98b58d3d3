* periph_area test: a two-cell tile, footprints by the kit's PCell rule
* cell: 0.81 x 0.3 (0.243) + narrow pull-up (2 + 0.74) x 0.3 (0.822) = 1.065 um^2
.subckt vhr_cell8t A B VSS
XN A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP A B VSS VSS sg13_lv_pmos w=0.15u l=2u ng=1
.ends vhr_cell8t

* tile: two cells and a 0.88 x 0.6 (0.528) footer, 2.658 um^2
.subckt vhr_tile4x4 A B VSS
XC0 A B VSS vhr_cell8t
XC1 A B VSS vhr_cell8t
XF A B VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1
.ends vhr_tile4x4
