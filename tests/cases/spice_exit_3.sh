#!/bin/sh
echo "stand-in for ngspice that fails without a message"
exit 3
