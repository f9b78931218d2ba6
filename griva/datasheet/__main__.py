import sys

from griva.datasheet.cli import main

sys.exit(main())
