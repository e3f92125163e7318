# Kit PCells clashing between two layout builds

`make layout` in one fresh clone stopped on its third PCell with "the kit has no PCell cmim", after a FileNotFoundError for the kit's rfpmosHV_code.py, while `make sine` in another clone drew the same core. Run again alone, the same build passed.

The kit's PCell library preprocesses each of its modules into a file of a fixed name in the temporary folder, loads it and removes it. Each KLayout run that layout/core.py starts loads the whole library, so two runs that share the temporary folder remove each other's files. The build already ran its own PCells one at a time for that reason, but two builds at once still shared /tmp.

layout/core.py now gives every KLayout run a temporary folder of its own. A build with the change drew a core whose every cell has the same polygons and labels as the one that the clean-clone CI of 8b09782 drew.
