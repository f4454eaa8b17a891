* ============================================================================
* sequenced.spice   sequencer's final state for benches
* ============================================================================

* Benches that do not test the power sequence start where the sequencer ends:
* EN high, bias on, gates and OUT released. The digital domain is at 1.2 V.
vvddd    vddd    0  1.2
ven      en      0  1.2
vbiasen  biasen  0  1.2
vrelg    relg    0  1.2
vrelo    relo    0  1.2
