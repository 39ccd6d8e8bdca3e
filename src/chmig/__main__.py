import sys

from chmig.cli import main

sys.exit(main())
