#!/bin/bash
. "$(dirname "$0")/common.sh"
expect_refusal "$root" almon__nosuchcell_1 nosuchcell 1
