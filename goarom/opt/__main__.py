import sys

from goarom.opt.search import main

sys.exit(main())
