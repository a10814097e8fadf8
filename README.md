# lumploadreg

lumploadreg generates wlreg, a word-line read regulator for SG13G2 memories. wlreg
is the feedback-cascode compensated low-dropout regulator of *Very Fast Recovery
Word-line Voltage Regulator for Multilevel Nonvolatile Memories* (Section 2), built
of 3.3 V sg13_hv devices. It takes VIN from the charge pump (2.9 to 3.6 V) and VREF
of 1.2 V, and holds VOUT at 2.5 V on 50 pF while a 2 pF word line is selected.

## 1 Status

The generator and the first primitives exist. Every other row, cell and fault of
the specification is open and listed in signoff/pending, with its reason.

| Cell        | Content                                        | Sign-off |
|-------------|------------------------------------------------|----------|
| mirror_top  | M10 diode and M9, sg13_hv_pmos 2 x 5/4 um each, in ring_n | drc, lvs, lef, pex, rebuilt |
| mirror_fold | M11 and M12, sg13_hv_nmos 2 x 5/20 um each, gate VBN, in ring_p | drc, lvs, lef, pex, rebuilt |
| ring_n      | ntap ring to VIN of mirror_top, n-well inside | drc, lef, pex, rebuilt; lvs open |
| ring_p      | ptap ring to VSS of mirror_fold               | drc, lef, pex, rebuilt; lvs open |

Six more mirror cells, mirror_min_n, mirror_min_p, mirror_ratio3, mirror_three,
mirror_diode_n and mirror_single, are not part of wlreg. They take the generator to
the kit's smallest hv devices, a 1:3 ratio, three branches, an nmos diode and a
lone diode unit, and pass through the same sign-off checks as the wlreg cells.

The lvs check of signoff refuses a cell whose schematic holds no device, which a
guard ring is. Both ring cells therefore stay open in signoff/pending. The closed
ring and its label are checked by `python -m lumploadreg.checks NET GDS` in the
tests, and the tie of each ring to the device bodies is compared by lvs of the
mirror cell that holds it.

The two stretch rows of the specification (psrr_stretch and area) are printed by
signoff as not measured. They gate nothing, and signoff admits no pending row under
which nothing fails, so they are not in signoff/pending.

## 2 Use

Two commands are needed, from the project's root:

    make        # views and sign-off
    make test   # unit tests and sign-off

`make views` writes the GDS of every cell into build/gds and the SPICE and LEF
views into build/views, then copies the SPICE and LEF views into views/, where they
are committed. The sign-off configuration declares them as rebuilt views, so sign-off
fails when a committed view differs from the one just built. GDS files are never
committed.

`.ci/run` installs the Python packages into .venv, checks that ngspice, klayout,
magic, netgen, openvaf and signoff are present, and runs `make test`. It sets
PDK=ihp-sg13g2, because the machine defaults to another kit.

## 3 Sign-off

The project needs the `signoff` command of the machine. It is the project's
sign-off, and it runs as `signoff run signoff/wlreg.toml` and
`signoff run signoff/rom8x8.toml`. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
is the state of the project until every row is met.

The specification is the locked copy in signoff/wlreg.limits.toml and
signoff/rom8x8.limits.toml, which the configurations include and which is never
edited here.

## 4 Generator

Each primitive is a frozen dataclass whose sizes are pint quantities, checked for
dimension, sign, the kit's 5 nm manufacturing grid and the kit's smallest device
when the object is built. One object writes a SPICE subcircuit, a GDS cell and a LEF
macro. The GDS is drawn with klayout.db and the kit's SG13_dev PCells, loaded in
process, and the layers and rules are read from the kit under PDK_ROOT. gdstk is
not used, because the kit's device PCells are KLayout PCells and only klayout.db
can draw them in process.

| Package  | Use |
|----------|-----|
| klayout  | GDS drawing with the kit's PCells, own layout checks |
| pint     | quantities with units in every primitive field |
| pytest   | unit tests |
