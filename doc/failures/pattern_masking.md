# Distinct-word pattern hid shift faults

The first version of boot pattern 3 took consecutive states of a 16-bit LFSR. Each state is
the last one shifted by a bit, so a one-bit output shift combined with a write pointer one
word late still read 256 correct bits.

Fix: pattern 3 takes every 16th LFSR state. Its generator asserts that every word and every
bit column is distinct, that no word is uniform or reads the same reversed, and that no word
equals another shifted by one or two bits.
