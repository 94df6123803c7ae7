import sys

from isocross.cli import command_line

sys.exit(command_line())
