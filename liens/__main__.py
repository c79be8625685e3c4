import sys

from liens.cli import main

sys.exit(main())
