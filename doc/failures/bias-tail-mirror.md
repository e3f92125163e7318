# Tail current 18% low

The first tail was 32 um in four fingers of 8 um, mirrored from a single 3.2 um reference device at the same length. At tt it carried 82 uA where the 10:1 ratio asks for 100 uA.

The narrow reference and the wide fingers differ in their width effects, so equal density per micron did not give equal current. The tail is now ten fingers of exactly the reference device, 3.2 um each, and carries 96 uA. The rest is the tail's 0.2 V lower VDS. The bias sinks use the same 3.2 um finger.
