wake_tile: settled deep- and light-sleep state of one tile, every node, for the wake bench

.include benches/blocks/tile_sleep.sp

.control
save all
op
print all
.endc

.end
