# measure: read_raw lets a garbled or cut-short raw file escape as the wrong error

## Seen
`python3 -m pytest -q tests/test_spice_io.py`: six cases fail with the error that leaks out
of benches/spice.py's `read_raw` instead of SimError:

| raw file | raised |
|---|---|
| binary data cut 12 bytes or 1 byte short (not a whole value) | ValueError from numpy |
| header ending inside the `Variables:` list | StopIteration |
| `No. Points: seven` | ValueError from int() |
| a variable line with one field | IndexError |
| `No. Variables: 5` with four listed (the `Binary:` line read as a variable) | IndexError |

Cut short by a whole number of values (16 bytes) does raise SimError, and so do a missing,
empty, ASCII-garbled, complex and header-only file.

## Cause
The header loop parses counts with a bare int(), takes variable lines with a bare next() and
`split()[1]`, and the binary branch hands numpy a byte string that may not be a whole number
of float64 values before its size check runs. A bench still exits non-zero, but with a
Python trace that names no file and no cause, and a caller that catches SimError lets these
through.

## Fix
Not in this tree (the runner is the project's shared file). The change that makes all six
pass: parse the two counts through a function that raises SimError on a non-integer or negative
value; take each variable line with `next(lines, b"")` and raise SimError unless it has at
least two fields and its first is the running index; in the binary branch raise SimError
"cut short" when fewer than npts x nvars x 8 bytes follow `Binary:`, before np.frombuffer.
Run: the same tests on a copy of the tree with that change: 63 passed.
