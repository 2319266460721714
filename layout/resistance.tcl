# Resistance extraction of the drawn lna_core, flattened, into lna_core_flat.spice in the
# working folder. The GDS comes from the environment, since a batch script takes no arguments.
drc off
gds readonly true
gds read $env(RESISTANCE_GDS)
load lna_core
flatten lna_core_flat
load lna_core_flat
select top cell

extract do resistance
extract all
extresist tolerance 10
extresist all

# resistors only; the path table and the DC run need no capacitance
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice
quit -noprompt
