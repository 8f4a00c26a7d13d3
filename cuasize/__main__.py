import sys

from cuasize.cli import main

sys.exit(main())
