#!/usr/bin/env bash
# Known-answer checks of the measurement code in benches/powerup.sh.
cd "$(dirname "$0")/.." && bash benches/powerup.sh --self-test
