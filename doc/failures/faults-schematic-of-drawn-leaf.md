# Planted faults in the schematic of a drawn leaf reached no simulation

Two planted faults patched only the schematic of a leaf that is now drawn:
fault_circuit_model (the array writer counting each bit's units inclusively)
and fault_share (the N plate of bit 9 on the share line of bit 8). Once the
converter's configuration simulates the extractions of the arrays and the
share switch, a schematic change no longer reaches any bench. A run of the
mode 1 end cases with the old fault_share applied to a copy passed (signoff
run of a copy holding that fault alone, schematic patched, drawn share
switch), because the bench simulated the unchanged layout.

fault_circuit_model moved to the sampler, which is still schematic. Its first
new form, the boost capacitor typed as 1 x 1 um, took the model's SNDR to
53.97 dB at ss_cold in a copy whose weight deck still gave each bit 40 ns, but
to only 59.43 dB once the deck gave the 80 ns that the drawn array needs
(signoff run of commit 0e66ae9, where the fault was not caught): the wrong
weights, not the sampler, had moved the figure. It now types the sampler's
main nfet as 0.6 um wide in place of 6 um, which takes the model's SNDR to
52.45 dB at ss_hot and 57.45 dB at ss_cold (model_sndr on a patched copy). fault_share now patches the share switch's schematic and its drawing
alike, with the source of the bit 9 P share device on vss, so LVS still
matches and full_scale_codes_mode1_tt reads 51.3 LSB at typical (conversion
bench on a patched copy). A fault of a drawn leaf goes into its layout script
from now on.
