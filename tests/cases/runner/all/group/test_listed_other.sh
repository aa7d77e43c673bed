#!/usr/bin/env bash
echo "FAIL another check"
exit 1
