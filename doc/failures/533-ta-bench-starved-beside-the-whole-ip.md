# ta bench: its runs did not finish beside the whole IP's sign-off

**Seen.** CI run of commit b558928 (`make test` in a clean clone, empty HOME): `signoff run
signoff/ta.toml`, started at nice 10 beside `signoff run signoff/skaqpll.toml`, gave no ta_inl
figure: "6 of 6 runs gave no value: at tt fcnt_mhz=1600, the command of bench ta had not
finished after 10 minutes". The runs had reached only their first two pedestal decks; DRC took
326 s where it takes seconds alone. drc, lvs, pex and the layout fault passed (area 5731.3 um2).

**Cause.** At a lower priority beside a run that keeps the eight cores busy (the tdc, div, dco,
model and loop benches), the ta bench's ngspice processes got almost no CPU time. One ta run
takes 115..180 s with the machine otherwise lightly loaded (failure note "ta_inl: the second and
third attempts on the extracted TA").

**Fix.** `make signoff` runs the drawn TA's configuration first, alone, then the whole IP's; the
ta bench's time-out is 20 minutes, for a machine with fewer cores.
