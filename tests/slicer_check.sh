#!/usr/bin/env bash
# Known-answer checks of the measurement code in benches/slicer.sh.
cd "$(dirname "$0")/.." && bash benches/slicer.sh --self-test
