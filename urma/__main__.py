"""URMA entry"""

import sys

from urma.cli import main

sys.exit(main())
