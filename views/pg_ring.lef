# pg_ring abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 60.935 BY 32.245 ;
    PIN start 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 30.035 6.505 30.435 18.85 ; 
        END 
    END start 
    PIN vctrl 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 1.2 7.745 1.6 31.585 ; 
        END 
    END vctrl 
    PIN mon 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 21.93 14.695 51.195 15.495 ; 
        END 
    END mon 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 29.465 20.51 31.465 22.51 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 29.465 8.975 31.465 11.475 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 5.71 6.475 5.97 ; 
            RECT 1.05 5.97 1.31 8.285 ; 
            RECT 1.05 8.285 6.475 8.545 ; 
            RECT 1.26 13.235 4.585 13.495 ; 
            RECT 1.26 13.495 1.52 16.19 ; 
            RECT 1.26 16.19 4.585 16.45 ; 
            RECT 1.26 19.77 34.165 20.03 ; 
            RECT 1.26 20.03 1.52 31.725 ; 
            RECT 1.26 31.725 34.165 31.985 ; 
            RECT 1.585 6.64 1.795 7.02 ; 
            RECT 1.61 6.64 1.77 7.355 ; 
            RECT 1.795 14.965 2.005 15.345 ; 
            RECT 1.795 20.875 2.005 21.255 ; 
            RECT 1.82 14.365 1.98 15.345 ; 
            RECT 1.82 20.875 1.98 30.855 ; 
            RECT 2.075 15.725 2.235 16.35 ; 
            RECT 2.075 19.87 2.235 20.495 ; 
            RECT 2.3 5.81 2.46 6.435 ; 
            RECT 2.305 14.965 2.515 15.345 ; 
            RECT 2.305 20.875 2.515 21.255 ; 
            RECT 2.33 14.365 2.49 15.345 ; 
            RECT 2.33 20.875 2.49 30.855 ; 
            RECT 2.62 13.73 3.22 13.94 ; 
            RECT 2.62 31.28 32.8 31.49 ; 
            RECT 2.815 14.345 3.025 14.725 ; 
            RECT 2.815 30.495 3.025 30.875 ; 
            RECT 2.84 14.345 3 15.325 ; 
            RECT 2.84 20.895 3 30.875 ; 
            RECT 2.965 6.64 3.175 7.02 ; 
            RECT 2.99 6.64 3.15 7.355 ; 
            RECT 3.29 7.84 4.23 8.05 ; 
            RECT 3.325 14.965 3.535 15.345 ; 
            RECT 3.325 20.875 3.535 21.255 ; 
            RECT 3.35 14.365 3.51 15.345 ; 
            RECT 3.35 20.875 3.51 30.855 ; 
            RECT 3.605 15.725 3.765 16.35 ; 
            RECT 3.835 14.965 4.045 15.345 ; 
            RECT 3.835 30.495 4.045 30.875 ; 
            RECT 3.86 14.365 4.02 15.345 ; 
            RECT 3.86 20.895 4.02 30.875 ; 
            RECT 4.325 13.495 4.585 16.19 ; 
            RECT 4.345 7.23 4.555 7.61 ; 
            RECT 4.345 20.875 4.555 21.255 ; 
            RECT 4.37 6.895 4.53 7.61 ; 
            RECT 4.37 20.875 4.53 30.855 ; 
            RECT 4.855 30.495 5.065 30.875 ; 
            RECT 4.88 20.895 5.04 30.875 ; 
            RECT 5.06 5.81 5.22 6.435 ; 
            RECT 5.365 20.875 5.575 21.255 ; 
            RECT 5.39 20.875 5.55 30.855 ; 
            RECT 5.725 7.23 5.935 7.61 ; 
            RECT 5.75 6.895 5.91 7.61 ; 
            RECT 5.875 30.495 6.085 30.875 ; 
            RECT 5.9 20.895 6.06 30.875 ; 
            RECT 6.215 5.97 6.475 8.285 ; 
            RECT 6.385 20.875 6.595 21.255 ; 
            RECT 6.41 20.875 6.57 30.855 ; 
            RECT 6.895 30.495 7.105 30.875 ; 
            RECT 6.92 20.895 7.08 30.875 ; 
            RECT 7.405 20.875 7.615 21.255 ; 
            RECT 7.43 20.875 7.59 30.855 ; 
            RECT 7.575 5.71 10.9 5.97 ; 
            RECT 7.575 5.97 7.835 8.285 ; 
            RECT 7.575 8.285 10.9 8.545 ; 
            RECT 7.915 30.495 8.125 30.875 ; 
            RECT 7.94 20.895 8.1 30.875 ; 
            RECT 8.11 6.64 8.32 7.02 ; 
            RECT 8.135 6.64 8.295 7.355 ; 
            RECT 8.39 5.81 8.55 6.435 ; 
            RECT 8.425 20.875 8.635 21.255 ; 
            RECT 8.45 20.875 8.61 30.855 ; 
            RECT 8.62 6.64 8.83 7.02 ; 
            RECT 8.645 6.64 8.805 7.355 ; 
            RECT 8.935 7.84 9.535 8.05 ; 
            RECT 8.935 30.495 9.145 30.875 ; 
            RECT 8.96 20.895 9.12 30.875 ; 
            RECT 9.13 7.23 9.34 7.61 ; 
            RECT 9.155 6.895 9.315 7.61 ; 
            RECT 9.445 20.875 9.655 21.255 ; 
            RECT 9.47 20.875 9.63 30.855 ; 
            RECT 9.64 6.64 9.85 7.02 ; 
            RECT 9.665 6.64 9.825 7.355 ; 
            RECT 9.92 5.81 10.08 6.435 ; 
            RECT 9.955 30.495 10.165 30.875 ; 
            RECT 9.98 20.895 10.14 30.875 ; 
            RECT 10.15 6.64 10.36 7.02 ; 
            RECT 10.175 6.64 10.335 7.355 ; 
            RECT 10.465 20.875 10.675 21.255 ; 
            RECT 10.49 20.875 10.65 30.855 ; 
            RECT 10.64 5.97 10.9 8.285 ; 
            RECT 10.975 30.495 11.185 30.875 ; 
            RECT 11 20.895 11.16 30.875 ; 
            RECT 11.485 20.875 11.695 21.255 ; 
            RECT 11.51 20.875 11.67 30.855 ; 
            RECT 11.995 30.495 12.205 30.875 ; 
            RECT 12 5.71 32.665 5.97 ; 
            RECT 12 5.97 12.26 11.465 ; 
            RECT 12 11.465 32.665 11.725 ; 
            RECT 12.02 20.895 12.18 30.875 ; 
            RECT 12.505 20.875 12.715 21.255 ; 
            RECT 12.53 20.875 12.69 30.855 ; 
            RECT 12.535 9.515 12.745 10.215 ; 
            RECT 12.56 7.235 12.72 10.215 ; 
            RECT 12.815 5.81 12.975 6.835 ; 
            RECT 13.015 30.495 13.225 30.875 ; 
            RECT 13.04 20.895 13.2 30.875 ; 
            RECT 13.045 9.515 13.255 10.215 ; 
            RECT 13.07 7.235 13.23 10.215 ; 
            RECT 13.36 6.6 31.3 6.81 ; 
            RECT 13.525 20.875 13.735 21.255 ; 
            RECT 13.55 20.875 13.71 30.855 ; 
            RECT 13.555 8.365 13.765 9.065 ; 
            RECT 13.58 7.235 13.74 10.195 ; 
            RECT 14.035 30.495 14.245 30.875 ; 
            RECT 14.06 20.895 14.22 30.875 ; 
            RECT 14.065 9.515 14.275 10.215 ; 
            RECT 14.09 7.235 14.25 10.215 ; 
            RECT 14.545 20.875 14.755 21.255 ; 
            RECT 14.57 20.875 14.73 30.855 ; 
            RECT 14.575 8.365 14.785 9.065 ; 
            RECT 14.6 7.235 14.76 10.195 ; 
            RECT 15.055 30.495 15.265 30.875 ; 
            RECT 15.08 20.895 15.24 30.875 ; 
            RECT 15.085 9.515 15.295 10.215 ; 
            RECT 15.11 7.235 15.27 10.215 ; 
            RECT 15.565 20.875 15.775 21.255 ; 
            RECT 15.59 20.875 15.75 30.855 ; 
            RECT 15.595 8.365 15.805 9.065 ; 
            RECT 15.62 7.235 15.78 10.195 ; 
            RECT 16.075 30.495 16.285 30.875 ; 
            RECT 16.1 20.895 16.26 30.875 ; 
            RECT 16.105 9.515 16.315 10.215 ; 
            RECT 16.13 7.235 16.29 10.215 ; 
            RECT 16.585 20.875 16.795 21.255 ; 
            RECT 16.61 20.875 16.77 30.855 ; 
            RECT 16.615 8.365 16.825 9.065 ; 
            RECT 16.64 7.235 16.8 10.195 ; 
            RECT 17.095 30.495 17.305 30.875 ; 
            RECT 17.12 20.895 17.28 30.875 ; 
            RECT 17.125 9.515 17.335 10.215 ; 
            RECT 17.15 7.235 17.31 10.215 ; 
            RECT 17.605 20.875 17.815 21.255 ; 
            RECT 17.61 13.235 27.055 13.495 ; 
            RECT 17.61 13.495 17.87 18.99 ; 
            RECT 17.61 18.99 27.055 19.25 ; 
            RECT 17.63 20.875 17.79 30.855 ; 
            RECT 17.635 8.365 17.845 9.065 ; 
            RECT 17.66 7.235 17.82 10.195 ; 
            RECT 18.115 30.495 18.325 30.875 ; 
            RECT 18.14 20.895 18.3 30.875 ; 
            RECT 18.145 9.515 18.355 10.215 ; 
            RECT 18.145 14.745 18.355 15.445 ; 
            RECT 18.17 7.235 18.33 10.215 ; 
            RECT 18.17 14.745 18.33 17.725 ; 
            RECT 18.425 18.125 18.585 19.15 ; 
            RECT 18.625 20.875 18.835 21.255 ; 
            RECT 18.65 20.875 18.81 30.855 ; 
            RECT 18.655 8.365 18.865 9.065 ; 
            RECT 18.655 14.745 18.865 15.445 ; 
            RECT 18.68 7.235 18.84 10.195 ; 
            RECT 18.68 14.745 18.84 17.725 ; 
            RECT 18.97 14.13 25.69 14.34 ; 
            RECT 19.135 30.495 19.345 30.875 ; 
            RECT 19.16 20.895 19.32 30.875 ; 
            RECT 19.165 9.515 19.375 10.215 ; 
            RECT 19.165 17.045 19.375 17.745 ; 
            RECT 19.19 7.235 19.35 10.215 ; 
            RECT 19.19 14.765 19.35 17.745 ; 
            RECT 19.645 20.875 19.855 21.255 ; 
            RECT 19.67 20.875 19.83 30.855 ; 
            RECT 19.675 8.365 19.885 9.065 ; 
            RECT 19.675 14.745 19.885 15.445 ; 
            RECT 19.7 7.235 19.86 10.195 ; 
            RECT 19.7 14.745 19.86 17.725 ; 
            RECT 19.99 10.62 24.67 10.83 ; 
            RECT 20.155 30.495 20.365 30.875 ; 
            RECT 20.18 20.895 20.34 30.875 ; 
            RECT 20.185 7.215 20.395 7.915 ; 
            RECT 20.185 17.045 20.395 17.745 ; 
            RECT 20.21 7.215 20.37 10.195 ; 
            RECT 20.21 14.765 20.37 17.745 ; 
            RECT 20.665 20.875 20.875 21.255 ; 
            RECT 20.69 20.875 20.85 30.855 ; 
            RECT 20.695 8.365 20.905 9.065 ; 
            RECT 20.695 14.745 20.905 15.445 ; 
            RECT 20.72 7.235 20.88 10.195 ; 
            RECT 20.72 14.745 20.88 17.725 ; 
            RECT 21.145 0.05 25.995 0.31 ; 
            RECT 21.145 0.31 21.405 4.26 ; 
            RECT 21.145 4.26 25.995 4.52 ; 
            RECT 21.175 30.495 21.385 30.875 ; 
            RECT 21.2 20.895 21.36 30.875 ; 
            RECT 21.205 7.215 21.415 7.915 ; 
            RECT 21.205 17.045 21.415 17.745 ; 
            RECT 21.23 7.215 21.39 10.195 ; 
            RECT 21.23 14.765 21.39 17.745 ; 
            RECT 21.405 2.125 22.23 2.445 ; 
            RECT 21.685 20.875 21.895 21.255 ; 
            RECT 21.71 20.875 21.87 30.855 ; 
            RECT 21.715 8.365 21.925 9.065 ; 
            RECT 21.715 14.745 21.925 15.445 ; 
            RECT 21.74 7.235 21.9 10.195 ; 
            RECT 21.74 14.745 21.9 17.725 ; 
            RECT 22.07 0.855 22.37 1.155 ; 
            RECT 22.07 0.855 22.37 3.715 ; 
            RECT 22.07 3.415 22.37 3.715 ; 
            RECT 22.195 30.495 22.405 30.875 ; 
            RECT 22.22 20.895 22.38 30.875 ; 
            RECT 22.225 7.215 22.435 7.915 ; 
            RECT 22.225 17.045 22.435 17.745 ; 
            RECT 22.25 7.215 22.41 10.195 ; 
            RECT 22.25 14.765 22.41 17.745 ; 
            RECT 22.705 20.875 22.915 21.255 ; 
            RECT 22.73 20.875 22.89 30.855 ; 
            RECT 22.735 8.365 22.945 9.065 ; 
            RECT 22.735 14.745 22.945 15.445 ; 
            RECT 22.76 7.235 22.92 10.195 ; 
            RECT 22.76 14.745 22.92 17.725 ; 
            RECT 22.97 0.855 23.27 1.155 ; 
            RECT 22.97 0.855 24.17 1.155 ; 
            RECT 22.97 3.415 23.27 3.715 ; 
            RECT 23.215 30.495 23.425 30.875 ; 
            RECT 23.24 20.895 23.4 30.875 ; 
            RECT 23.245 7.215 23.455 7.915 ; 
            RECT 23.245 17.045 23.455 17.745 ; 
            RECT 23.27 7.215 23.43 10.195 ; 
            RECT 23.27 14.765 23.43 17.745 ; 
            RECT 23.725 20.875 23.935 21.255 ; 
            RECT 23.75 20.875 23.91 30.855 ; 
            RECT 23.755 8.365 23.965 9.065 ; 
            RECT 23.755 14.745 23.965 15.445 ; 
            RECT 23.78 7.235 23.94 10.195 ; 
            RECT 23.78 14.745 23.94 17.725 ; 
            RECT 23.87 0.855 24.17 1.155 ; 
            RECT 23.87 3.415 24.17 3.715 ; 
            RECT 24.235 30.495 24.445 30.875 ; 
            RECT 24.26 20.895 24.42 30.875 ; 
            RECT 24.265 7.215 24.475 7.915 ; 
            RECT 24.265 17.045 24.475 17.745 ; 
            RECT 24.29 7.215 24.45 10.195 ; 
            RECT 24.29 14.765 24.45 17.745 ; 
            RECT 24.745 20.875 24.955 21.255 ; 
            RECT 24.77 0.855 25.07 1.155 ; 
            RECT 24.77 0.855 25.07 3.715 ; 
            RECT 24.77 3.415 25.07 3.715 ; 
            RECT 24.77 20.875 24.93 30.855 ; 
            RECT 24.775 8.365 24.985 9.065 ; 
            RECT 24.775 14.745 24.985 15.445 ; 
            RECT 24.8 7.235 24.96 10.195 ; 
            RECT 24.8 14.745 24.96 17.725 ; 
            RECT 24.91 2.125 25.735 2.445 ; 
            RECT 25.255 30.495 25.465 30.875 ; 
            RECT 25.28 20.895 25.44 30.875 ; 
            RECT 25.285 9.515 25.495 10.215 ; 
            RECT 25.285 17.045 25.495 17.745 ; 
            RECT 25.31 7.235 25.47 10.215 ; 
            RECT 25.31 14.765 25.47 17.745 ; 
            RECT 25.735 0.31 25.995 4.26 ; 
            RECT 25.765 20.875 25.975 21.255 ; 
            RECT 25.79 20.875 25.95 30.855 ; 
            RECT 25.795 8.365 26.005 9.065 ; 
            RECT 25.795 14.745 26.005 15.445 ; 
            RECT 25.82 7.235 25.98 10.195 ; 
            RECT 25.82 14.745 25.98 17.725 ; 
            RECT 26.075 18.125 26.235 19.15 ; 
            RECT 26.275 30.495 26.485 30.875 ; 
            RECT 26.3 20.895 26.46 30.875 ; 
            RECT 26.305 9.515 26.515 10.215 ; 
            RECT 26.305 14.745 26.515 15.445 ; 
            RECT 26.33 7.235 26.49 10.215 ; 
            RECT 26.33 14.745 26.49 17.725 ; 
            RECT 26.785 20.875 26.995 21.255 ; 
            RECT 26.795 13.495 27.055 18.99 ; 
            RECT 26.81 20.875 26.97 30.855 ; 
            RECT 26.815 8.365 27.025 9.065 ; 
            RECT 26.84 7.235 27 10.195 ; 
            RECT 27.295 30.495 27.505 30.875 ; 
            RECT 27.32 20.895 27.48 30.875 ; 
            RECT 27.325 9.515 27.535 10.215 ; 
            RECT 27.35 7.235 27.51 10.215 ; 
            RECT 27.805 20.875 28.015 21.255 ; 
            RECT 27.83 20.875 27.99 30.855 ; 
            RECT 27.835 8.365 28.045 9.065 ; 
            RECT 27.86 7.235 28.02 10.195 ; 
            RECT 28.315 30.495 28.525 30.875 ; 
            RECT 28.34 20.895 28.5 30.875 ; 
            RECT 28.345 9.515 28.555 10.215 ; 
            RECT 28.37 7.235 28.53 10.215 ; 
            RECT 28.575 16.415 31.9 16.675 ; 
            RECT 28.575 16.675 28.835 18.99 ; 
            RECT 28.575 18.99 31.9 19.25 ; 
            RECT 28.825 20.875 29.035 21.255 ; 
            RECT 28.85 20.875 29.01 30.855 ; 
            RECT 28.855 8.365 29.065 9.065 ; 
            RECT 28.88 7.235 29.04 10.195 ; 
            RECT 29.11 17.345 29.32 17.725 ; 
            RECT 29.135 17.345 29.295 18.06 ; 
            RECT 29.335 30.495 29.545 30.875 ; 
            RECT 29.36 20.895 29.52 30.875 ; 
            RECT 29.365 9.515 29.575 10.215 ; 
            RECT 29.39 7.235 29.55 10.215 ; 
            RECT 29.39 16.515 29.55 17.14 ; 
            RECT 29.62 17.345 29.83 17.725 ; 
            RECT 29.645 17.345 29.805 18.06 ; 
            RECT 29.845 20.875 30.055 21.255 ; 
            RECT 29.87 20.875 30.03 30.855 ; 
            RECT 29.875 8.365 30.085 9.065 ; 
            RECT 29.9 7.235 30.06 10.195 ; 
            RECT 29.935 18.545 30.535 18.755 ; 
            RECT 30.13 17.935 30.34 18.315 ; 
            RECT 30.155 17.6 30.315 18.315 ; 
            RECT 30.355 30.495 30.565 30.875 ; 
            RECT 30.38 20.895 30.54 30.875 ; 
            RECT 30.385 9.515 30.595 10.215 ; 
            RECT 30.41 7.235 30.57 10.215 ; 
            RECT 30.64 17.345 30.85 17.725 ; 
            RECT 30.665 17.345 30.825 18.06 ; 
            RECT 30.865 20.875 31.075 21.255 ; 
            RECT 30.89 20.875 31.05 30.855 ; 
            RECT 30.895 8.365 31.105 9.065 ; 
            RECT 30.92 7.235 31.08 10.195 ; 
            RECT 30.92 16.515 31.08 17.14 ; 
            RECT 31.15 17.345 31.36 17.725 ; 
            RECT 31.175 17.345 31.335 18.06 ; 
            RECT 31.375 30.495 31.585 30.875 ; 
            RECT 31.4 20.895 31.56 30.875 ; 
            RECT 31.405 9.515 31.615 10.215 ; 
            RECT 31.43 7.235 31.59 10.215 ; 
            RECT 31.64 16.675 31.9 18.99 ; 
            RECT 31.685 5.81 31.845 6.835 ; 
            RECT 31.885 20.875 32.095 21.255 ; 
            RECT 31.91 20.875 32.07 30.855 ; 
            RECT 31.915 9.515 32.125 10.215 ; 
            RECT 31.94 7.235 32.1 10.215 ; 
            RECT 32.395 30.495 32.605 30.875 ; 
            RECT 32.405 5.97 32.665 11.465 ; 
            RECT 32.42 20.895 32.58 30.875 ; 
            RECT 32.905 20.875 33.115 21.255 ; 
            RECT 32.93 20.875 33.09 30.855 ; 
            RECT 33.185 19.87 33.345 20.495 ; 
            RECT 33.415 20.875 33.625 21.255 ; 
            RECT 33.42 13.235 42.865 13.495 ; 
            RECT 33.42 13.495 33.68 18.99 ; 
            RECT 33.42 18.99 42.865 19.25 ; 
            RECT 33.44 20.875 33.6 30.855 ; 
            RECT 33.905 20.03 34.165 31.725 ; 
            RECT 33.955 14.745 34.165 15.445 ; 
            RECT 33.98 14.745 34.14 17.725 ; 
            RECT 34.235 18.125 34.395 19.15 ; 
            RECT 34.44 5.71 41.845 5.97 ; 
            RECT 34.44 5.97 34.7 11.465 ; 
            RECT 34.44 11.465 41.845 11.725 ; 
            RECT 34.465 14.745 34.675 15.445 ; 
            RECT 34.49 14.745 34.65 17.725 ; 
            RECT 34.78 14.13 41.5 14.34 ; 
            RECT 34.975 9.515 35.185 10.215 ; 
            RECT 34.975 17.045 35.185 17.745 ; 
            RECT 35 7.235 35.16 10.215 ; 
            RECT 35 14.765 35.16 17.745 ; 
            RECT 35.255 5.81 35.415 6.835 ; 
            RECT 35.475 19.96 48.66 20.22 ; 
            RECT 35.475 20.22 35.735 29.915 ; 
            RECT 35.475 29.915 48.66 30.175 ; 
            RECT 35.485 9.515 35.695 10.215 ; 
            RECT 35.485 14.745 35.695 15.445 ; 
            RECT 35.51 7.235 35.67 10.215 ; 
            RECT 35.51 14.745 35.67 17.725 ; 
            RECT 35.8 10.62 40.48 10.83 ; 
            RECT 35.995 7.215 36.205 7.915 ; 
            RECT 35.995 17.045 36.205 17.745 ; 
            RECT 36.01 24.875 36.22 25.255 ; 
            RECT 36.02 7.215 36.18 10.195 ; 
            RECT 36.02 14.765 36.18 17.745 ; 
            RECT 36.035 21.085 36.195 29.045 ; 
            RECT 36.505 9.515 36.715 10.215 ; 
            RECT 36.505 14.745 36.715 15.445 ; 
            RECT 36.53 7.235 36.69 10.215 ; 
            RECT 36.53 14.745 36.69 17.725 ; 
            RECT 36.955 0.05 41.805 0.31 ; 
            RECT 36.955 0.31 37.215 4.26 ; 
            RECT 36.955 4.26 41.805 4.52 ; 
            RECT 37.015 7.215 37.225 7.915 ; 
            RECT 37.015 17.045 37.225 17.745 ; 
            RECT 37.04 7.215 37.2 10.195 ; 
            RECT 37.04 14.765 37.2 17.745 ; 
            RECT 37.215 2.125 38.04 2.445 ; 
            RECT 37.225 20.06 37.385 20.685 ; 
            RECT 37.525 9.515 37.735 10.215 ; 
            RECT 37.525 14.745 37.735 15.445 ; 
            RECT 37.55 7.235 37.71 10.215 ; 
            RECT 37.55 14.745 37.71 17.725 ; 
            RECT 37.88 0.855 38.18 1.155 ; 
            RECT 37.88 0.855 38.18 3.715 ; 
            RECT 37.88 3.415 38.18 3.715 ; 
            RECT 38.035 7.215 38.245 7.915 ; 
            RECT 38.035 17.045 38.245 17.745 ; 
            RECT 38.06 7.215 38.22 10.195 ; 
            RECT 38.06 14.765 38.22 17.745 ; 
            RECT 38.39 24.875 38.6 25.255 ; 
            RECT 38.415 21.085 38.575 29.045 ; 
            RECT 38.545 9.515 38.755 10.215 ; 
            RECT 38.545 14.745 38.755 15.445 ; 
            RECT 38.57 7.235 38.73 10.215 ; 
            RECT 38.57 14.745 38.73 17.725 ; 
            RECT 38.705 29.47 45.425 29.68 ; 
            RECT 38.78 0.855 39.08 1.155 ; 
            RECT 38.78 0.855 39.98 1.155 ; 
            RECT 38.78 3.415 39.08 3.715 ; 
            RECT 39.055 7.215 39.265 7.915 ; 
            RECT 39.055 17.045 39.265 17.745 ; 
            RECT 39.08 7.215 39.24 10.195 ; 
            RECT 39.08 14.765 39.24 17.745 ; 
            RECT 39.565 9.515 39.775 10.215 ; 
            RECT 39.565 14.745 39.775 15.445 ; 
            RECT 39.59 7.235 39.75 10.215 ; 
            RECT 39.59 14.745 39.75 17.725 ; 
            RECT 39.68 0.855 39.98 1.155 ; 
            RECT 39.68 3.415 39.98 3.715 ; 
            RECT 40.075 7.215 40.285 7.915 ; 
            RECT 40.075 17.045 40.285 17.745 ; 
            RECT 40.1 7.215 40.26 10.195 ; 
            RECT 40.1 14.765 40.26 17.745 ; 
            RECT 40.58 0.855 40.88 1.155 ; 
            RECT 40.58 0.855 40.88 3.715 ; 
            RECT 40.58 3.415 40.88 3.715 ; 
            RECT 40.585 9.515 40.795 10.215 ; 
            RECT 40.585 14.745 40.795 15.445 ; 
            RECT 40.61 7.235 40.77 10.215 ; 
            RECT 40.61 14.745 40.77 17.725 ; 
            RECT 40.72 2.125 41.545 2.445 ; 
            RECT 40.77 24.875 40.98 25.255 ; 
            RECT 40.795 21.085 40.955 29.045 ; 
            RECT 40.865 5.81 41.025 6.835 ; 
            RECT 41.095 9.515 41.305 10.215 ; 
            RECT 41.095 17.045 41.305 17.745 ; 
            RECT 41.12 7.235 41.28 10.215 ; 
            RECT 41.12 14.765 41.28 17.745 ; 
            RECT 41.545 0.31 41.805 4.26 ; 
            RECT 41.585 5.97 41.845 11.465 ; 
            RECT 41.605 14.745 41.815 15.445 ; 
            RECT 41.63 14.745 41.79 17.725 ; 
            RECT 41.885 18.125 42.045 19.15 ; 
            RECT 42.115 14.745 42.325 15.445 ; 
            RECT 42.14 14.745 42.3 17.725 ; 
            RECT 42.605 13.495 42.865 18.99 ; 
            RECT 43.15 24.875 43.36 25.255 ; 
            RECT 43.175 21.085 43.335 29.045 ; 
            RECT 44.385 13.235 53.83 13.495 ; 
            RECT 44.385 13.495 44.645 18.99 ; 
            RECT 44.385 18.99 53.83 19.25 ; 
            RECT 44.92 14.745 45.13 15.445 ; 
            RECT 44.945 14.745 45.105 17.725 ; 
            RECT 45.2 18.125 45.36 19.15 ; 
            RECT 45.405 5.71 52.81 5.97 ; 
            RECT 45.405 5.97 45.665 11.465 ; 
            RECT 45.405 11.465 52.81 11.725 ; 
            RECT 45.43 14.745 45.64 15.445 ; 
            RECT 45.455 14.745 45.615 17.725 ; 
            RECT 45.53 24.875 45.74 25.255 ; 
            RECT 45.555 21.085 45.715 29.045 ; 
            RECT 45.745 14.13 52.465 14.34 ; 
            RECT 45.94 9.515 46.15 10.215 ; 
            RECT 45.94 17.045 46.15 17.745 ; 
            RECT 45.965 7.235 46.125 10.215 ; 
            RECT 45.965 14.765 46.125 17.745 ; 
            RECT 46.22 5.81 46.38 6.835 ; 
            RECT 46.45 9.515 46.66 10.215 ; 
            RECT 46.45 14.745 46.66 15.445 ; 
            RECT 46.475 7.235 46.635 10.215 ; 
            RECT 46.475 14.745 46.635 17.725 ; 
            RECT 46.745 20.06 46.905 20.685 ; 
            RECT 46.765 10.62 51.445 10.83 ; 
            RECT 46.96 7.215 47.17 7.915 ; 
            RECT 46.96 17.045 47.17 17.745 ; 
            RECT 46.985 7.215 47.145 10.195 ; 
            RECT 46.985 14.765 47.145 17.745 ; 
            RECT 47.47 9.515 47.68 10.215 ; 
            RECT 47.47 14.745 47.68 15.445 ; 
            RECT 47.495 7.235 47.655 10.215 ; 
            RECT 47.495 14.745 47.655 17.725 ; 
            RECT 47.91 24.875 48.12 25.255 ; 
            RECT 47.92 0.05 52.77 0.31 ; 
            RECT 47.92 0.31 48.18 4.26 ; 
            RECT 47.92 4.26 52.77 4.52 ; 
            RECT 47.935 21.085 48.095 29.045 ; 
            RECT 47.98 7.215 48.19 7.915 ; 
            RECT 47.98 17.045 48.19 17.745 ; 
            RECT 48.005 7.215 48.165 10.195 ; 
            RECT 48.005 14.765 48.165 17.745 ; 
            RECT 48.18 2.125 49.005 2.445 ; 
            RECT 48.4 20.22 48.66 29.915 ; 
            RECT 48.49 9.515 48.7 10.215 ; 
            RECT 48.49 14.745 48.7 15.445 ; 
            RECT 48.515 7.235 48.675 10.215 ; 
            RECT 48.515 14.745 48.675 17.725 ; 
            RECT 48.845 0.855 49.145 1.155 ; 
            RECT 48.845 0.855 49.145 3.715 ; 
            RECT 48.845 3.415 49.145 3.715 ; 
            RECT 49 7.215 49.21 7.915 ; 
            RECT 49 17.045 49.21 17.745 ; 
            RECT 49.025 7.215 49.185 10.195 ; 
            RECT 49.025 14.765 49.185 17.745 ; 
            RECT 49.51 9.515 49.72 10.215 ; 
            RECT 49.51 14.745 49.72 15.445 ; 
            RECT 49.535 7.235 49.695 10.215 ; 
            RECT 49.535 14.745 49.695 17.725 ; 
            RECT 49.745 0.855 50.045 1.155 ; 
            RECT 49.745 0.855 50.945 1.155 ; 
            RECT 49.745 3.415 50.045 3.715 ; 
            RECT 49.97 19.77 53.295 20.03 ; 
            RECT 49.97 20.03 50.23 23.975 ; 
            RECT 49.97 23.975 53.295 24.235 ; 
            RECT 50.02 7.215 50.23 7.915 ; 
            RECT 50.02 17.045 50.23 17.745 ; 
            RECT 50.045 7.215 50.205 10.195 ; 
            RECT 50.045 14.765 50.205 17.745 ; 
            RECT 50.505 20.875 50.715 21.255 ; 
            RECT 50.53 9.515 50.74 10.215 ; 
            RECT 50.53 14.745 50.74 15.445 ; 
            RECT 50.53 20.875 50.69 23.105 ; 
            RECT 50.555 7.235 50.715 10.215 ; 
            RECT 50.555 14.745 50.715 17.725 ; 
            RECT 50.645 0.855 50.945 1.155 ; 
            RECT 50.645 3.415 50.945 3.715 ; 
            RECT 50.785 19.87 50.945 20.495 ; 
            RECT 51.015 20.875 51.225 21.255 ; 
            RECT 51.04 7.215 51.25 7.915 ; 
            RECT 51.04 17.045 51.25 17.745 ; 
            RECT 51.04 20.875 51.2 23.105 ; 
            RECT 51.065 7.215 51.225 10.195 ; 
            RECT 51.065 14.765 51.225 17.745 ; 
            RECT 51.33 23.53 51.93 23.74 ; 
            RECT 51.525 22.745 51.735 23.125 ; 
            RECT 51.545 0.855 51.845 1.155 ; 
            RECT 51.545 0.855 51.845 3.715 ; 
            RECT 51.545 3.415 51.845 3.715 ; 
            RECT 51.55 9.515 51.76 10.215 ; 
            RECT 51.55 14.745 51.76 15.445 ; 
            RECT 51.55 20.895 51.71 23.125 ; 
            RECT 51.575 7.235 51.735 10.215 ; 
            RECT 51.575 14.745 51.735 17.725 ; 
            RECT 51.685 2.125 52.51 2.445 ; 
            RECT 51.83 5.81 51.99 6.835 ; 
            RECT 52.035 20.875 52.245 21.255 ; 
            RECT 52.06 9.515 52.27 10.215 ; 
            RECT 52.06 17.045 52.27 17.745 ; 
            RECT 52.06 20.875 52.22 23.105 ; 
            RECT 52.085 7.235 52.245 10.215 ; 
            RECT 52.085 14.765 52.245 17.745 ; 
            RECT 52.315 19.87 52.475 20.495 ; 
            RECT 52.51 0.31 52.77 4.26 ; 
            RECT 52.545 20.875 52.755 21.255 ; 
            RECT 52.55 5.97 52.81 11.465 ; 
            RECT 52.57 14.745 52.78 15.445 ; 
            RECT 52.57 20.875 52.73 23.105 ; 
            RECT 52.595 14.745 52.755 17.725 ; 
            RECT 52.85 18.125 53.01 19.15 ; 
            RECT 53.035 20.03 53.295 23.975 ; 
            RECT 53.08 14.745 53.29 15.445 ; 
            RECT 53.105 14.745 53.265 17.725 ; 
            RECT 53.57 13.495 53.83 18.99 ; 
            RECT 55.35 13.235 58.675 13.495 ; 
            RECT 55.35 13.495 55.61 16.19 ; 
            RECT 55.35 16.19 58.675 16.45 ; 
            RECT 55.885 14.965 56.095 15.345 ; 
            RECT 55.91 14.365 56.07 15.345 ; 
            RECT 56.165 15.725 56.325 16.35 ; 
            RECT 56.395 14.965 56.605 15.345 ; 
            RECT 56.42 14.365 56.58 15.345 ; 
            RECT 56.71 13.73 57.31 13.94 ; 
            RECT 56.905 14.345 57.115 14.725 ; 
            RECT 56.93 14.345 57.09 15.325 ; 
            RECT 57.415 14.965 57.625 15.345 ; 
            RECT 57.44 14.365 57.6 15.345 ; 
            RECT 57.695 15.725 57.855 16.35 ; 
            RECT 57.925 14.965 58.135 15.345 ; 
            RECT 57.95 14.365 58.11 15.345 ; 
            RECT 58.415 13.495 58.675 16.19 ; 
        LAYER Metal2 ;
            RECT 1.185 5.74 1.915 5.94 ; 
            RECT 1.245 20.875 33.71 21.255 ; 
            RECT 1.395 16.22 2.125 16.42 ; 
            RECT 1.395 19.8 2.125 20 ; 
            RECT 1.5 6.64 3.26 7.02 ; 
            RECT 1.71 14.965 4.13 15.345 ; 
            RECT 2.095 20.875 3.095 21.255 ; 
            RECT 2.555 13.735 3.12 13.935 ; 
            RECT 2.555 13.735 3.285 13.935 ; 
            RECT 2.62 31.285 3.185 31.485 ; 
            RECT 2.62 31.285 3.35 31.485 ; 
            RECT 2.73 14.345 3.11 14.725 ; 
            RECT 2.73 30.495 32.69 30.875 ; 
            RECT 2.78 30.495 3.78 30.875 ; 
            RECT 2.8 6.64 3.2 7.02 ; 
            RECT 3.395 7.845 3.96 8.045 ; 
            RECT 3.395 7.845 4.125 8.045 ; 
            RECT 3.51 14.965 3.91 15.345 ; 
            RECT 4.26 7.23 6.02 7.61 ; 
            RECT 4.31 7.23 5.31 7.61 ; 
            RECT 5.595 20.875 6.595 21.255 ; 
            RECT 5.78 30.495 6.78 30.875 ; 
            RECT 7.56 7.23 9.425 7.61 ; 
            RECT 7.71 5.74 8.44 5.94 ; 
            RECT 8.025 6.64 10.445 7.02 ; 
            RECT 8.595 20.875 9.595 21.255 ; 
            RECT 8.78 30.495 9.78 30.875 ; 
            RECT 8.825 6.64 9.225 7.02 ; 
            RECT 8.87 7.845 9.6 8.045 ; 
            RECT 9.035 7.845 9.6 8.045 ; 
            RECT 11.595 20.875 12.595 21.255 ; 
            RECT 11.78 30.495 12.78 30.875 ; 
            RECT 11.985 9.515 32.37 10.215 ; 
            RECT 12.135 5.74 12.865 5.94 ; 
            RECT 12.835 9.515 13.835 10.215 ; 
            RECT 13.31 8.365 31.35 9.065 ; 
            RECT 13.36 6.605 14.88 6.805 ; 
            RECT 13.92 6.605 14.88 6.805 ; 
            RECT 14.595 20.875 15.595 21.255 ; 
            RECT 14.78 30.495 15.78 30.875 ; 
            RECT 15.835 9.515 16.835 10.215 ; 
            RECT 17.745 19.02 18.475 19.22 ; 
            RECT 17.88 30.495 18.88 30.875 ; 
            RECT 17.9 14.745 26.76 15.445 ; 
            RECT 18.835 9.515 19.835 10.215 ; 
            RECT 18.85 14.745 19.85 15.445 ; 
            RECT 18.92 17.045 25.74 17.745 ; 
            RECT 19.94 7.215 24.72 7.915 ; 
            RECT 20.095 20.875 21.095 21.255 ; 
            RECT 20.88 30.495 21.88 30.875 ; 
            RECT 21.57 10.625 23.09 10.825 ; 
            RECT 21.57 14.135 23.09 14.335 ; 
            RECT 21.93 10.625 22.73 14.335 ; 
            RECT 22.975 2.07 23.265 3.71 ; 
            RECT 23.62 17.045 24.42 17.745 ; 
            RECT 23.875 3.42 24.165 5.06 ; 
            RECT 25.13 4.29 25.86 4.49 ; 
            RECT 25.65 14.745 26.65 15.445 ; 
            RECT 26.48 30.495 27.48 30.875 ; 
            RECT 26.895 20.875 27.895 21.255 ; 
            RECT 28.56 17.935 30.425 18.315 ; 
            RECT 28.71 16.445 29.44 16.645 ; 
            RECT 29.025 17.345 31.445 17.725 ; 
            RECT 29.48 30.495 30.48 30.875 ; 
            RECT 29.87 18.55 30.6 18.75 ; 
            RECT 29.895 20.875 30.895 21.255 ; 
            RECT 30.035 18.55 30.435 18.75 ; 
            RECT 30.995 17.345 31.395 17.725 ; 
            RECT 33.555 19.02 34.285 19.22 ; 
            RECT 33.71 14.745 42.57 15.445 ; 
            RECT 34.425 9.515 41.55 10.215 ; 
            RECT 34.575 5.74 35.305 5.94 ; 
            RECT 34.73 17.045 41.55 17.745 ; 
            RECT 35.275 9.515 36.275 10.215 ; 
            RECT 35.46 24.875 48.205 25.255 ; 
            RECT 35.61 19.99 36.34 20.19 ; 
            RECT 35.75 7.215 40.53 7.915 ; 
            RECT 36.76 14.745 37.76 15.445 ; 
            RECT 37.38 10.625 38.9 10.825 ; 
            RECT 37.38 14.135 38.9 14.335 ; 
            RECT 37.74 10.625 38.54 14.335 ; 
            RECT 37.74 11.975 38.54 12.775 ; 
            RECT 38.785 2.07 39.075 3.71 ; 
            RECT 39.43 17.045 40.23 17.745 ; 
            RECT 39.685 3.42 39.975 5.06 ; 
            RECT 40.94 4.29 41.67 4.49 ; 
            RECT 41.7 29.475 42.43 29.675 ; 
            RECT 42.81 24.875 43.81 25.255 ; 
            RECT 44.37 14.745 53.535 15.445 ; 
            RECT 44.52 19.02 45.25 19.22 ; 
            RECT 45.22 14.745 46.22 15.445 ; 
            RECT 45.39 9.515 52.515 10.215 ; 
            RECT 45.54 5.74 46.27 5.94 ; 
            RECT 45.695 17.045 52.515 17.745 ; 
            RECT 45.81 24.875 46.81 25.255 ; 
            RECT 46.24 9.515 47.24 10.215 ; 
            RECT 46.715 7.215 51.495 7.915 ; 
            RECT 48.22 14.745 49.22 15.445 ; 
            RECT 48.345 10.625 49.865 10.825 ; 
            RECT 48.345 14.135 49.865 14.335 ; 
            RECT 48.705 10.625 49.505 14.335 ; 
            RECT 48.705 11.975 49.505 12.775 ; 
            RECT 49.75 2.07 50.04 3.71 ; 
            RECT 49.955 22.745 51.82 23.125 ; 
            RECT 50.105 19.8 50.835 20 ; 
            RECT 50.395 17.045 51.195 17.745 ; 
            RECT 50.42 20.875 52.84 21.255 ; 
            RECT 50.65 3.42 50.94 5.06 ; 
            RECT 51.265 23.535 51.995 23.735 ; 
            RECT 51.905 4.29 52.635 4.49 ; 
            RECT 52.37 20.875 52.77 21.255 ; 
            RECT 55.485 16.22 56.215 16.42 ; 
            RECT 55.8 14.965 58.22 15.345 ; 
            RECT 55.85 14.965 56.25 15.345 ; 
            RECT 56.645 13.735 57.375 13.935 ; 
            RECT 56.695 13.735 57.095 13.935 ; 
            RECT 56.82 14.345 57.2 14.725 ; 
        LAYER Metal3 ;
            RECT 1.05 5.74 2.05 11.475 ; 
            RECT 1.05 8.975 2.05 11.475 ; 
            RECT 1.185 5.74 1.915 5.94 ; 
            RECT 1.26 16.22 2.26 22.51 ; 
            RECT 1.26 19.8 2.26 22.51 ; 
            RECT 1.26 20.51 2.26 22.51 ; 
            RECT 1.395 16.22 2.125 16.42 ; 
            RECT 1.395 19.8 2.125 20 ; 
            RECT 2.095 20.51 3.095 22.51 ; 
            RECT 2.095 20.875 3.095 21.255 ; 
            RECT 2.535 13.715 3.14 13.955 ; 
            RECT 2.6 31.265 3.205 31.505 ; 
            RECT 2.73 14.345 3.11 14.725 ; 
            RECT 2.78 23.31 3.78 25.31 ; 
            RECT 2.78 23.31 3.78 30.875 ; 
            RECT 2.78 30.495 3.78 30.875 ; 
            RECT 2.8 5.76 3.2 6.16 ; 
            RECT 2.8 5.76 3.2 7.02 ; 
            RECT 2.8 6.64 3.2 7.02 ; 
            RECT 3.375 7.825 3.98 8.065 ; 
            RECT 3.51 14.965 3.91 15.345 ; 
            RECT 4.31 7.23 5.31 7.61 ; 
            RECT 4.31 7.23 5.31 25.31 ; 
            RECT 4.31 23.31 5.31 25.31 ; 
            RECT 5.595 20.51 6.595 22.51 ; 
            RECT 5.595 20.875 6.595 21.255 ; 
            RECT 5.78 23.31 6.78 25.31 ; 
            RECT 5.78 23.31 6.78 30.875 ; 
            RECT 5.78 30.495 6.78 30.875 ; 
            RECT 7.575 5.74 8.575 11.475 ; 
            RECT 7.575 8.975 8.575 11.475 ; 
            RECT 7.71 5.74 8.44 5.94 ; 
            RECT 8.595 20.51 9.595 22.51 ; 
            RECT 8.595 20.875 9.595 21.255 ; 
            RECT 8.78 23.31 9.78 25.31 ; 
            RECT 8.78 23.31 9.78 30.875 ; 
            RECT 8.78 30.495 9.78 30.875 ; 
            RECT 8.825 5.76 9.225 6.16 ; 
            RECT 8.825 5.76 9.225 7.02 ; 
            RECT 8.825 6.64 9.225 7.02 ; 
            RECT 9.015 7.825 9.62 8.065 ; 
            RECT 11.595 20.51 12.595 22.51 ; 
            RECT 11.595 20.875 12.595 21.255 ; 
            RECT 11.78 23.31 12.78 25.31 ; 
            RECT 11.78 23.31 12.78 30.875 ; 
            RECT 11.78 30.495 12.78 30.875 ; 
            RECT 12 5.74 13 11.475 ; 
            RECT 12 8.975 13 11.475 ; 
            RECT 12.135 5.74 12.865 5.94 ; 
            RECT 12.835 8.975 13.835 11.475 ; 
            RECT 12.835 9.515 13.835 10.215 ; 
            RECT 13.92 6.605 14.88 6.805 ; 
            RECT 14.595 20.51 15.595 22.51 ; 
            RECT 14.595 20.875 15.595 21.255 ; 
            RECT 14.78 23.31 15.78 25.31 ; 
            RECT 14.78 23.31 15.78 30.875 ; 
            RECT 14.78 30.495 15.78 30.875 ; 
            RECT 15.835 8.975 16.835 11.475 ; 
            RECT 15.835 9.515 16.835 10.215 ; 
            RECT 17.61 19.02 18.61 22.51 ; 
            RECT 17.61 20.51 18.61 22.51 ; 
            RECT 17.745 19.02 18.475 19.22 ; 
            RECT 17.88 23.31 18.88 25.31 ; 
            RECT 17.88 23.31 18.88 30.875 ; 
            RECT 17.88 30.495 18.88 30.875 ; 
            RECT 18.835 8.975 19.835 11.475 ; 
            RECT 18.835 9.515 19.835 10.215 ; 
            RECT 18.85 14.745 19.85 15.445 ; 
            RECT 18.85 14.745 19.85 25.31 ; 
            RECT 18.85 23.31 19.85 25.31 ; 
            RECT 19.94 7.215 24.72 7.915 ; 
            RECT 20.095 20.51 21.095 22.51 ; 
            RECT 20.095 20.875 21.095 21.255 ; 
            RECT 20.88 23.31 21.88 25.31 ; 
            RECT 20.88 23.31 21.88 30.875 ; 
            RECT 20.88 30.495 21.88 30.875 ; 
            RECT 21.93 10.625 22.73 14.335 ; 
            RECT 21.93 10.625 22.73 15.495 ; 
            RECT 21.93 14.695 22.73 15.495 ; 
            RECT 22.92 2.07 23.32 5.26 ; 
            RECT 22.92 4.86 23.32 5.26 ; 
            RECT 22.975 2.07 23.265 3.71 ; 
            RECT 23.39 25.71 24.65 26.97 ; 
            RECT 23.62 7.215 24.42 17.745 ; 
            RECT 23.62 11.975 38.54 12.775 ; 
            RECT 23.62 16.945 24.42 27.37 ; 
            RECT 23.62 17.045 24.42 17.745 ; 
            RECT 23.82 3.42 24.22 17.745 ; 
            RECT 23.875 3.42 24.165 5.06 ; 
            RECT 24.995 4.29 25.995 11.475 ; 
            RECT 24.995 8.975 25.995 11.475 ; 
            RECT 25.13 4.29 25.86 4.49 ; 
            RECT 25.65 14.745 26.65 15.445 ; 
            RECT 25.65 14.745 26.65 25.31 ; 
            RECT 25.65 23.31 26.65 25.31 ; 
            RECT 26.48 23.31 27.48 25.31 ; 
            RECT 26.48 23.31 27.48 30.875 ; 
            RECT 26.48 30.495 27.48 30.875 ; 
            RECT 26.895 20.51 27.895 22.51 ; 
            RECT 26.895 20.875 27.895 21.255 ; 
            RECT 28.575 16.445 29.575 22.51 ; 
            RECT 28.575 20.51 29.575 22.51 ; 
            RECT 28.71 16.445 29.44 16.645 ; 
            RECT 29.48 23.31 30.48 25.31 ; 
            RECT 29.48 23.31 30.48 30.875 ; 
            RECT 29.48 30.495 30.48 30.875 ; 
            RECT 29.895 20.51 30.895 22.51 ; 
            RECT 29.895 20.875 30.895 21.255 ; 
            RECT 29.985 18.5 30.485 18.8 ; 
            RECT 30.995 11.975 31.395 17.725 ; 
            RECT 30.995 17.345 31.395 17.725 ; 
            RECT 33.42 19.02 34.42 22.51 ; 
            RECT 33.42 20.51 34.42 22.51 ; 
            RECT 33.555 19.02 34.285 19.22 ; 
            RECT 34.44 5.74 35.44 11.475 ; 
            RECT 34.44 8.975 35.44 11.475 ; 
            RECT 34.575 5.74 35.305 5.94 ; 
            RECT 35.275 8.975 36.275 11.475 ; 
            RECT 35.275 9.515 36.275 10.215 ; 
            RECT 35.475 19.99 36.475 28.97 ; 
            RECT 35.475 27.47 36.475 28.97 ; 
            RECT 35.61 19.99 36.34 20.19 ; 
            RECT 35.75 7.215 40.53 7.915 ; 
            RECT 36.76 14.745 37.76 15.445 ; 
            RECT 36.76 14.745 37.76 25.31 ; 
            RECT 36.76 23.31 37.76 25.31 ; 
            RECT 37.74 11.975 38.54 12.775 ; 
            RECT 38.785 2.07 39.075 3.71 ; 
            RECT 39.2 25.71 40.46 26.97 ; 
            RECT 39.43 7.215 40.23 17.745 ; 
            RECT 39.43 11.975 49.505 12.775 ; 
            RECT 39.43 16.945 40.23 27.37 ; 
            RECT 39.43 17.045 40.23 17.745 ; 
            RECT 39.63 3.42 40.03 17.745 ; 
            RECT 39.685 3.42 39.975 5.06 ; 
            RECT 40.805 4.29 41.805 11.475 ; 
            RECT 40.805 8.975 41.805 11.475 ; 
            RECT 40.94 4.29 41.67 4.49 ; 
            RECT 41.565 23.31 42.565 25.31 ; 
            RECT 41.565 23.31 42.565 29.675 ; 
            RECT 41.7 29.475 42.43 29.675 ; 
            RECT 42.81 24.875 43.81 25.255 ; 
            RECT 42.81 24.875 43.81 28.97 ; 
            RECT 42.81 27.47 43.81 28.97 ; 
            RECT 44.385 19.02 45.385 22.51 ; 
            RECT 44.385 20.51 45.385 22.51 ; 
            RECT 44.52 19.02 45.25 19.22 ; 
            RECT 45.22 14.745 46.22 15.445 ; 
            RECT 45.22 14.745 46.22 22.51 ; 
            RECT 45.22 20.51 46.22 22.51 ; 
            RECT 45.405 5.74 46.405 11.475 ; 
            RECT 45.405 8.975 46.405 11.475 ; 
            RECT 45.54 5.74 46.27 5.94 ; 
            RECT 45.81 24.875 46.81 25.255 ; 
            RECT 45.81 24.875 46.81 28.97 ; 
            RECT 45.81 27.47 46.81 28.97 ; 
            RECT 46.24 8.975 47.24 11.475 ; 
            RECT 46.24 9.515 47.24 10.215 ; 
            RECT 46.715 7.215 51.495 7.915 ; 
            RECT 48.22 14.745 49.22 15.445 ; 
            RECT 48.22 14.745 49.22 22.51 ; 
            RECT 48.22 20.51 49.22 22.51 ; 
            RECT 48.705 11.975 49.505 12.775 ; 
            RECT 49.75 2.07 50.04 3.71 ; 
            RECT 49.97 19.8 50.97 22.51 ; 
            RECT 49.97 20.51 50.97 22.51 ; 
            RECT 50.105 19.8 50.835 20 ; 
            RECT 50.395 7.215 51.195 17.745 ; 
            RECT 50.395 14.695 51.195 15.495 ; 
            RECT 50.395 17.045 51.195 17.745 ; 
            RECT 50.595 3.42 50.995 17.745 ; 
            RECT 50.65 3.42 50.94 5.06 ; 
            RECT 51.13 23.535 52.13 28.97 ; 
            RECT 51.13 27.47 52.13 28.97 ; 
            RECT 51.265 23.535 51.995 23.735 ; 
            RECT 51.77 4.29 52.77 11.475 ; 
            RECT 51.77 8.975 52.77 11.475 ; 
            RECT 51.905 4.29 52.635 4.49 ; 
            RECT 52.37 20.875 52.77 21.255 ; 
            RECT 52.37 20.875 52.77 25.31 ; 
            RECT 52.37 23.31 52.77 25.31 ; 
            RECT 55.35 16.22 56.35 22.51 ; 
            RECT 55.35 20.51 56.35 22.51 ; 
            RECT 55.485 16.22 56.215 16.42 ; 
            RECT 55.85 4.86 56.25 5.26 ; 
            RECT 55.85 4.86 56.25 15.345 ; 
            RECT 55.85 14.965 56.25 15.345 ; 
            RECT 56.645 13.685 57.145 13.985 ; 
            RECT 56.82 14.345 57.2 14.725 ; 
            RECT 59.435 8.975 60.435 11.475 ; 
            RECT 59.435 8.975 60.435 28.97 ; 
            RECT 59.435 27.47 60.435 28.97 ; 
        LAYER Metal4 ;
            RECT 0 8.975 60.935 11.475 ; 
            RECT 0 20.51 60.935 22.51 ; 
            RECT 0 23.31 60.935 25.31 ; 
            RECT 0 27.47 60.935 28.97 ; 
            RECT 1.05 8.975 2.05 11.475 ; 
            RECT 1.2 1.36 1.6 1.76 ; 
            RECT 1.2 1.36 57.095 1.76 ; 
            RECT 1.2 13.635 1.6 14.035 ; 
            RECT 1.2 13.635 3.12 14.035 ; 
            RECT 1.26 20.51 2.26 22.51 ; 
            RECT 2.095 20.51 3.095 22.51 ; 
            RECT 2.555 13.735 3.12 13.935 ; 
            RECT 2.6 31.265 3.205 31.505 ; 
            RECT 2.72 12.775 3.12 13.175 ; 
            RECT 2.72 12.775 13.485 13.175 ; 
            RECT 2.73 14.345 3.11 14.725 ; 
            RECT 2.78 23.31 3.78 25.31 ; 
            RECT 2.8 5.76 3.2 6.16 ; 
            RECT 2.8 5.76 9.225 6.16 ; 
            RECT 3.375 7.825 3.98 8.065 ; 
            RECT 3.51 11.775 3.91 12.175 ; 
            RECT 3.51 11.775 39.13 12.175 ; 
            RECT 3.51 14.965 3.91 15.345 ; 
            RECT 4.31 23.31 5.31 25.31 ; 
            RECT 5.595 20.51 6.595 22.51 ; 
            RECT 5.78 23.31 6.78 25.31 ; 
            RECT 7.575 8.975 8.575 11.475 ; 
            RECT 8.595 20.51 9.595 22.51 ; 
            RECT 8.78 23.31 9.78 25.31 ; 
            RECT 8.825 5.76 9.225 6.16 ; 
            RECT 9.015 7.825 9.62 8.065 ; 
            RECT 11.595 20.51 12.595 22.51 ; 
            RECT 11.78 23.31 12.78 25.31 ; 
            RECT 12 8.975 13 11.475 ; 
            RECT 12.835 8.975 13.835 11.475 ; 
            RECT 13.085 12.775 13.485 13.175 ; 
            RECT 13.92 6.605 14.88 6.805 ; 
            RECT 14.595 20.51 15.595 22.51 ; 
            RECT 14.78 23.31 15.78 25.31 ; 
            RECT 15.835 8.975 16.835 11.475 ; 
            RECT 17.61 20.51 18.61 22.51 ; 
            RECT 17.88 23.31 18.88 25.31 ; 
            RECT 18.835 8.975 19.835 11.475 ; 
            RECT 18.85 23.31 19.85 25.31 ; 
            RECT 20.095 20.51 21.095 22.51 ; 
            RECT 20.88 23.31 21.88 25.31 ; 
            RECT 21.93 14.695 22.73 15.495 ; 
            RECT 22.92 4.86 23.32 5.26 ; 
            RECT 22.92 4.86 56.25 5.26 ; 
            RECT 23.39 25.71 24.65 26.97 ; 
            RECT 24.995 8.975 25.995 11.475 ; 
            RECT 25.65 23.31 26.65 25.31 ; 
            RECT 26.48 23.31 27.48 25.31 ; 
            RECT 26.895 20.51 27.895 22.51 ; 
            RECT 28.575 20.51 29.575 22.51 ; 
            RECT 29.48 23.31 30.48 25.31 ; 
            RECT 29.895 20.51 30.895 22.51 ; 
            RECT 29.985 18.5 30.485 18.8 ; 
            RECT 33.42 20.51 34.42 22.51 ; 
            RECT 34.44 8.975 35.44 11.475 ; 
            RECT 35.275 8.975 36.275 11.475 ; 
            RECT 35.475 27.47 36.475 28.97 ; 
            RECT 36.76 23.31 37.76 25.31 ; 
            RECT 38.73 11.775 39.13 12.175 ; 
            RECT 38.785 2.07 39.075 3.71 ; 
            RECT 39.2 25.71 40.46 26.97 ; 
            RECT 40.805 8.975 41.805 11.475 ; 
            RECT 41.565 23.31 42.565 25.31 ; 
            RECT 42.81 27.47 43.81 28.97 ; 
            RECT 44.385 20.51 45.385 22.51 ; 
            RECT 45.22 20.51 46.22 22.51 ; 
            RECT 45.405 8.975 46.405 11.475 ; 
            RECT 45.81 27.47 46.81 28.97 ; 
            RECT 46.24 8.975 47.24 11.475 ; 
            RECT 48.22 20.51 49.22 22.51 ; 
            RECT 49.695 4.16 50.095 4.56 ; 
            RECT 49.695 4.16 50.765 4.56 ; 
            RECT 49.75 2.07 50.04 3.71 ; 
            RECT 49.97 20.51 50.97 22.51 ; 
            RECT 50.365 4.16 50.765 4.56 ; 
            RECT 50.395 14.695 51.195 15.495 ; 
            RECT 50.595 14.335 57.21 14.735 ; 
            RECT 51.13 27.47 52.13 28.97 ; 
            RECT 51.77 8.975 52.77 11.475 ; 
            RECT 52.37 23.31 52.77 25.31 ; 
            RECT 55.35 20.51 56.35 22.51 ; 
            RECT 55.85 4.86 56.25 5.26 ; 
            RECT 56.645 13.685 57.145 13.985 ; 
            RECT 56.695 1.36 57.095 1.76 ; 
            RECT 56.82 14.345 57.2 14.725 ; 
            RECT 59.435 8.975 60.435 11.475 ; 
            RECT 59.435 27.47 60.435 28.97 ; 
        LAYER Metal5 ;
            RECT 1.2 1.36 1.6 1.76 ; 
            RECT 1.2 1.36 1.6 31.585 ; 
            RECT 1.2 7.745 3.96 8.145 ; 
            RECT 1.2 13.635 1.6 14.035 ; 
            RECT 1.2 31.185 3.185 31.585 ; 
            RECT 2.62 31.285 3.185 31.485 ; 
            RECT 2.72 12.775 3.12 13.175 ; 
            RECT 2.72 12.775 3.12 14.725 ; 
            RECT 2.73 14.345 3.11 14.725 ; 
            RECT 3.395 7.845 3.96 8.045 ; 
            RECT 3.51 11.775 3.91 12.175 ; 
            RECT 3.51 11.775 3.91 15.345 ; 
            RECT 3.51 14.965 3.91 15.345 ; 
            RECT 9.035 7.745 30.435 8.145 ; 
            RECT 9.035 7.845 9.6 8.045 ; 
            RECT 13.085 12.775 13.485 13.175 ; 
            RECT 13.085 12.775 13.485 30.34 ; 
            RECT 13.185 21.74 22.79 30.94 ; 
            RECT 13.92 6.505 30.435 6.905 ; 
            RECT 13.92 6.605 14.88 6.805 ; 
            RECT 23.39 25.71 24.65 26.97 ; 
            RECT 30.035 18.45 30.435 18.85 ; 
            RECT 30.035 18.55 30.435 18.75 ; 
            RECT 38.73 2.07 39.13 12.175 ; 
            RECT 38.73 11.775 39.13 12.175 ; 
            RECT 38.785 2.07 39.075 3.71 ; 
            RECT 39.2 25.71 40.46 26.97 ; 
            RECT 41.06 21.74 50.665 30.94 ; 
            RECT 49.695 2.07 50.095 4.56 ; 
            RECT 49.695 4.16 50.095 4.56 ; 
            RECT 49.75 2.07 50.04 3.71 ; 
            RECT 50.365 4.16 50.765 4.56 ; 
            RECT 50.365 4.16 50.765 30.34 ; 
            RECT 56.695 1.36 57.095 1.76 ; 
            RECT 56.695 1.36 57.095 13.935 ; 
            RECT 56.695 13.735 57.095 13.935 ; 
        LAYER TopMetal1 ;
            RECT 14.13 22.28 22.25 30.4 ; 
            RECT 22.245 25.52 24.65 27.16 ; 
            RECT 23.39 25.71 24.65 26.97 ; 
            RECT 39.2 25.52 41.605 27.16 ; 
            RECT 39.2 25.71 40.46 26.97 ; 
            RECT 41.6 22.28 49.72 30.4 ; 
    END 
END pg_ring 
END LIBRARY 

