from plovt.cli import main

raise SystemExit(main())
