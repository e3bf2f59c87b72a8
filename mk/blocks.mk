# Design-time characterisation of the detector, divider and reference buffer (not sign-off
# benches): results go to build/blocks/ and are recorded in docs/bbpd.md and docs/div16.md.
# Each recipe keeps the script's exit status through tee (pipefail).
.PHONY: bbpd-char bbpd-size div16-char div16-size
bbpd-char:
	@mkdir -p build/blocks
	set -o pipefail; ASROTA_JOBS=1 $(PYTHON) benches/blocks/bbpd_char.py --mismatch | tee build/blocks/bbpd_char.txt

bbpd-size:
	@mkdir -p build/blocks
	set -o pipefail; $(PYTHON) sizing/size_bbpd.py --corners tt_0p70_25c,ss_0p665_100c,ff_0p735_0c | tee build/blocks/size_bbpd.txt

div16-char:
	@mkdir -p build/blocks
	set -o pipefail; $(PYTHON) benches/blocks/div16_char.py | tee build/blocks/div16_char.txt

div16-size:
	@mkdir -p build/blocks
	set -o pipefail; $(PYTHON) sizing/size_div16.py | tee build/blocks/size_div16.txt
