#!/bin/bash
. "$(dirname "$0")/common.sh"
expect_refusal "$root" almon__shadowff_3 shadowff 3
