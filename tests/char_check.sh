#!/usr/bin/env bash
# Known-answer checks of the measurement code in benches/char.sh.
cd "$(dirname "$0")/.." && bash benches/char.sh --self-test
