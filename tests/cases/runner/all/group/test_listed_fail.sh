#!/usr/bin/env bash
echo "FAIL the listed check"
exit 1
