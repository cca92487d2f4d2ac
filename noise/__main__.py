# Command-line entry

import sys

from noise.budget import main

sys.exit(main(sys.argv[1:]))
