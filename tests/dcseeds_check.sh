#!/usr/bin/env bash
# Known-answer checks of the measurement code in benches/dcseeds.sh and benches/dcseeds_balance.sh.
cd "$(dirname "$0")/.." && bash benches/dcseeds_balance.sh --self-test && bash benches/dcseeds.sh --self-test
