# Planted faults in the schematic of a drawn leaf reached no simulation

Two planted faults patched only the schematic of a leaf that is now drawn:
fault_circuit_model (the array writer counting each bit's units inclusively)
and fault_share (the N plate of bit 9 on the share line of bit 8). Once the
converter's configuration simulates the extractions of the arrays and the
share switch, a schematic change no longer reaches any bench. A run of the
mode 1 end cases with the old fault_share applied to a copy passed (signoff
run of a copy holding that fault alone, schematic patched, drawn share
switch), because the bench simulated the unchanged layout.

fault_circuit_model now types the sampler's boost capacitor as 1 x 1 um (the
sampler is still schematic), which takes the model's SNDR to 53.97 dB at
ss_cold. fault_share now patches the share switch's schematic and its drawing
alike, with the source of the bit 9 P share device on vss, so LVS still
matches and full_scale_codes_mode1_tt reads 51.3 LSB at typical (conversion
bench on a patched copy). A fault of a drawn leaf goes into its layout script
from now on.
