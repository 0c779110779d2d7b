"""Rule check command."""

import sys

from aracs.rules.check import main

sys.exit(main())
