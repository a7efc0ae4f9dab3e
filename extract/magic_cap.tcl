gds readonly true
gds read $env(SPIRELAY_GDS)
load $env(SPIRELAY_CELL)
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice -o $env(SPIRELAY_CELL).magic.spice
quit -noprompt
