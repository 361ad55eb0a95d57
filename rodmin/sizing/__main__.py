import sys

from rodmin.sizing.study import study, write

if len(sys.argv) != 3:
    sys.exit("usage: python3 -m rodmin.sizing SIZES.json PARAMETERS.spice")
write(study(), sys.argv[1], sys.argv[2])
