# Figures garbled by ngspice notes

After the alter fix the pump deck ran, but `up_12` was read as `-2.785173Note:`. ngspice writes `print` output to stdout and its gmin-stepping notes to stderr, and the two streams, merged in one pipe, break lines apart.

The block decks now print their figures with `print NAME >> figures.txt`, and the bench reads that file alone. The file is removed before each run, so a figure left from an earlier run cannot be read.
