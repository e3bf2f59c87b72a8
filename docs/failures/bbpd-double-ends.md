# bbpd: a doubled .ends stopped every deck

**What did not work.** After the cell was rewritten from the sizing script's text, every deck
that included circuits/bbpd.sp stopped with "Mismatch of .subckt ... .ends statements".

**Cause.** The generated text already ended with `.ends`, and the script that added the header
appended a second one.

**Fix.** One `.ends`; the characterisation run was restarted.
