import sys

from isocross.cli import main

sys.exit(main())
