#!/usr/bin/env bash
# Known-answer checks of the measurement code in benches/wakedata.sh.
cd "$(dirname "$0")/.." && bash benches/wakedata.sh --self-test
