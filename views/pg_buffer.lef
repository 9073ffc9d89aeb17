# pg_buffer abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_buffer
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 40.895 BY 37.2 ;
    PIN monb 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 2.65 1 2.95 ; 
        END 
    END monb 
    PIN start 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 3.35 1 3.65 ; 
        END 
    END start 
    PIN cal 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 4.05 1 4.35 ; 
        END 
    END cal 
    PIN bo 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 39.895 9.265 40.895 9.565 ; 
        END 
    END bo 
    PIN mid 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 29.615 8.665 40.415 8.965 ; 
        END 
    END mid 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 18.25 1 19.45 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0.6 1 1.8 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 11.175 28.87 11.435 ; 
            RECT 1.05 11.435 1.31 17.13 ; 
            RECT 1.05 17.13 28.87 17.39 ; 
            RECT 1.16 2.45 28.47 2.71 ; 
            RECT 1.16 2.71 1.42 6.405 ; 
            RECT 1.16 6.405 28.47 6.665 ; 
            RECT 1.4 20.1 1.66 24.05 ; 
            RECT 1.4 24.75 1.66 28.7 ; 
            RECT 1.585 16.08 1.795 16.46 ; 
            RECT 1.61 15.2 1.77 16.46 ; 
            RECT 1.66 20.1 26.61 20.36 ; 
            RECT 1.66 23.79 26.61 24.05 ; 
            RECT 1.66 24.75 26.61 25.01 ; 
            RECT 1.66 28.44 26.61 28.7 ; 
            RECT 1.695 3.38 1.905 3.76 ; 
            RECT 1.72 3.38 1.88 4.095 ; 
            RECT 1.865 16.665 2.025 17.29 ; 
            RECT 1.975 2.55 2.135 3.175 ; 
            RECT 2.095 16.08 2.305 16.46 ; 
            RECT 2.12 15.2 2.28 16.46 ; 
            RECT 2.205 3.38 2.415 3.76 ; 
            RECT 2.205 21.025 2.505 21.325 ; 
            RECT 2.205 21.025 26.065 21.325 ; 
            RECT 2.205 21.925 2.505 22.225 ; 
            RECT 2.205 22.825 2.505 23.125 ; 
            RECT 2.205 22.825 26.065 23.125 ; 
            RECT 2.205 25.675 2.505 25.975 ; 
            RECT 2.205 25.675 26.065 25.975 ; 
            RECT 2.205 26.575 2.505 26.875 ; 
            RECT 2.205 27.475 2.505 27.775 ; 
            RECT 2.205 27.475 26.065 27.775 ; 
            RECT 2.23 3.38 2.39 4.095 ; 
            RECT 2.35 4.58 2.78 4.79 ; 
            RECT 2.41 14.46 3.01 14.67 ; 
            RECT 2.605 15.49 2.815 15.87 ; 
            RECT 2.63 15.2 2.79 16.16 ; 
            RECT 2.715 3.97 2.925 4.35 ; 
            RECT 2.74 3.635 2.9 4.35 ; 
            RECT 2.995 2.55 3.155 3.175 ; 
            RECT 3.115 16.08 3.325 16.46 ; 
            RECT 3.14 15.2 3.3 16.46 ; 
            RECT 3.225 3.97 3.435 4.35 ; 
            RECT 3.25 3.635 3.41 4.35 ; 
            RECT 3.26 16.69 3.69 16.9 ; 
            RECT 3.625 14.9 3.835 15.28 ; 
            RECT 3.65 14.9 3.81 16.16 ; 
            RECT 3.905 16.665 4.065 17.29 ; 
            RECT 4.135 14.9 4.345 15.28 ; 
            RECT 4.16 14.9 4.32 16.16 ; 
            RECT 4.86 3.555 5.07 3.935 ; 
            RECT 4.885 3.555 5.045 5.535 ; 
            RECT 5.14 2.55 5.3 3.175 ; 
            RECT 5.37 3.555 5.58 3.935 ; 
            RECT 5.395 3.555 5.555 5.535 ; 
            RECT 5.685 2.94 9.345 3.15 ; 
            RECT 5.88 4.365 6.09 4.745 ; 
            RECT 5.905 3.575 6.065 5.535 ; 
            RECT 6.195 5.96 8.835 6.17 ; 
            RECT 6.28 15.905 6.49 16.285 ; 
            RECT 6.305 14.305 6.465 16.285 ; 
            RECT 6.39 5.175 6.6 5.555 ; 
            RECT 6.415 3.575 6.575 5.555 ; 
            RECT 6.56 16.665 6.72 17.29 ; 
            RECT 6.79 15.905 7 16.285 ; 
            RECT 6.815 14.305 6.975 16.285 ; 
            RECT 6.9 4.365 7.11 4.745 ; 
            RECT 6.925 3.575 7.085 5.535 ; 
            RECT 7.105 13.67 8.725 13.88 ; 
            RECT 7.3 14.285 7.51 14.665 ; 
            RECT 7.325 14.285 7.485 16.265 ; 
            RECT 7.41 3.555 7.62 3.935 ; 
            RECT 7.435 3.555 7.595 5.535 ; 
            RECT 7.81 15.905 8.02 16.285 ; 
            RECT 7.835 14.305 7.995 16.285 ; 
            RECT 7.92 4.365 8.13 4.745 ; 
            RECT 7.945 3.575 8.105 5.535 ; 
            RECT 8.32 14.285 8.53 14.665 ; 
            RECT 8.345 14.285 8.505 16.265 ; 
            RECT 8.43 5.175 8.64 5.555 ; 
            RECT 8.455 3.575 8.615 5.555 ; 
            RECT 8.83 15.905 9.04 16.285 ; 
            RECT 8.855 14.305 9.015 16.285 ; 
            RECT 8.94 4.365 9.15 4.745 ; 
            RECT 8.965 3.575 9.125 5.535 ; 
            RECT 9.11 16.665 9.27 17.29 ; 
            RECT 9.34 15.905 9.55 16.285 ; 
            RECT 9.365 14.305 9.525 16.285 ; 
            RECT 9.45 3.555 9.66 3.935 ; 
            RECT 9.475 3.555 9.635 5.535 ; 
            RECT 9.73 2.55 9.89 3.175 ; 
            RECT 9.96 3.555 10.17 3.935 ; 
            RECT 9.985 3.555 10.145 5.535 ; 
            RECT 11.485 15.905 11.695 16.285 ; 
            RECT 11.51 14.305 11.67 16.285 ; 
            RECT 11.595 3.555 11.805 3.935 ; 
            RECT 11.62 3.555 11.78 5.535 ; 
            RECT 11.765 16.665 11.925 17.29 ; 
            RECT 11.875 2.55 12.035 3.175 ; 
            RECT 11.995 15.905 12.205 16.285 ; 
            RECT 12.02 14.305 12.18 16.285 ; 
            RECT 12.105 3.555 12.315 3.935 ; 
            RECT 12.13 3.555 12.29 5.535 ; 
            RECT 12.31 13.67 13.93 13.88 ; 
            RECT 12.42 5.96 13.02 6.17 ; 
            RECT 12.505 14.285 12.715 14.665 ; 
            RECT 12.53 14.285 12.69 16.265 ; 
            RECT 12.615 5.175 12.825 5.555 ; 
            RECT 12.64 3.575 12.8 5.555 ; 
            RECT 13.015 15.905 13.225 16.285 ; 
            RECT 13.04 14.305 13.2 16.285 ; 
            RECT 13.125 3.555 13.335 3.935 ; 
            RECT 13.15 3.555 13.31 5.535 ; 
            RECT 13.405 2.55 13.565 3.175 ; 
            RECT 13.525 14.285 13.735 14.665 ; 
            RECT 13.55 14.285 13.71 16.265 ; 
            RECT 13.635 3.555 13.845 3.935 ; 
            RECT 13.66 3.555 13.82 5.535 ; 
            RECT 13.975 20.36 14.295 21.185 ; 
            RECT 13.975 22.965 14.295 23.79 ; 
            RECT 13.975 25.01 14.295 25.835 ; 
            RECT 13.975 27.615 14.295 28.44 ; 
            RECT 14.035 15.905 14.245 16.285 ; 
            RECT 14.06 14.305 14.22 16.285 ; 
            RECT 14.315 16.665 14.475 17.29 ; 
            RECT 14.545 15.905 14.755 16.285 ; 
            RECT 14.57 14.305 14.73 16.285 ; 
            RECT 15.27 3.555 15.48 3.935 ; 
            RECT 15.295 3.555 15.455 4.535 ; 
            RECT 15.55 2.55 15.71 3.175 ; 
            RECT 15.67 15.905 15.88 16.285 ; 
            RECT 15.695 14.305 15.855 16.285 ; 
            RECT 15.78 3.555 15.99 3.935 ; 
            RECT 15.805 3.555 15.965 4.535 ; 
            RECT 15.95 16.665 16.11 17.29 ; 
            RECT 16.095 4.96 16.695 5.17 ; 
            RECT 16.18 15.905 16.39 16.285 ; 
            RECT 16.205 14.305 16.365 16.285 ; 
            RECT 16.29 4.175 16.5 4.555 ; 
            RECT 16.315 3.575 16.475 4.555 ; 
            RECT 16.495 13.67 17.095 13.88 ; 
            RECT 16.69 14.285 16.9 14.665 ; 
            RECT 16.715 14.285 16.875 16.265 ; 
            RECT 16.8 3.555 17.01 3.935 ; 
            RECT 16.825 3.555 16.985 4.535 ; 
            RECT 17.08 2.55 17.24 3.175 ; 
            RECT 17.2 15.905 17.41 16.285 ; 
            RECT 17.225 14.305 17.385 16.285 ; 
            RECT 17.31 3.555 17.52 3.935 ; 
            RECT 17.335 3.555 17.495 4.535 ; 
            RECT 17.48 16.665 17.64 17.29 ; 
            RECT 17.71 15.905 17.92 16.285 ; 
            RECT 17.735 14.305 17.895 16.285 ; 
            RECT 18.435 3.555 18.645 3.935 ; 
            RECT 18.46 3.555 18.62 5.535 ; 
            RECT 18.715 2.55 18.875 3.175 ; 
            RECT 18.835 15.905 19.045 16.285 ; 
            RECT 18.86 12.305 19.02 16.285 ; 
            RECT 18.945 3.555 19.155 3.935 ; 
            RECT 18.97 3.555 19.13 5.535 ; 
            RECT 19.115 16.665 19.275 17.29 ; 
            RECT 19.26 2.94 22.92 3.15 ; 
            RECT 19.345 15.905 19.555 16.285 ; 
            RECT 19.37 12.305 19.53 16.285 ; 
            RECT 19.455 4.365 19.665 4.745 ; 
            RECT 19.48 3.575 19.64 5.535 ; 
            RECT 19.66 16.69 23.32 16.9 ; 
            RECT 19.77 5.96 22.41 6.17 ; 
            RECT 19.855 14.095 20.065 14.475 ; 
            RECT 19.88 12.305 20.04 16.265 ; 
            RECT 19.965 5.175 20.175 5.555 ; 
            RECT 19.99 3.575 20.15 5.555 ; 
            RECT 20.17 11.67 22.81 11.88 ; 
            RECT 20.365 12.285 20.575 12.665 ; 
            RECT 20.39 12.285 20.55 16.265 ; 
            RECT 20.475 4.365 20.685 4.745 ; 
            RECT 20.5 3.575 20.66 5.535 ; 
            RECT 20.875 14.095 21.085 14.475 ; 
            RECT 20.9 12.305 21.06 16.265 ; 
            RECT 20.985 3.555 21.195 3.935 ; 
            RECT 21.01 3.555 21.17 5.535 ; 
            RECT 21.385 15.905 21.595 16.285 ; 
            RECT 21.41 12.305 21.57 16.285 ; 
            RECT 21.495 4.365 21.705 4.745 ; 
            RECT 21.52 3.575 21.68 5.535 ; 
            RECT 21.895 14.095 22.105 14.475 ; 
            RECT 21.92 12.305 22.08 16.265 ; 
            RECT 22.005 5.175 22.215 5.555 ; 
            RECT 22.03 3.575 22.19 5.555 ; 
            RECT 22.405 12.285 22.615 12.665 ; 
            RECT 22.43 12.285 22.59 16.265 ; 
            RECT 22.515 4.365 22.725 4.745 ; 
            RECT 22.54 3.575 22.7 5.535 ; 
            RECT 22.915 14.095 23.125 14.475 ; 
            RECT 22.94 12.305 23.1 16.265 ; 
            RECT 23.025 3.555 23.235 3.935 ; 
            RECT 23.05 3.555 23.21 5.535 ; 
            RECT 23.305 2.55 23.465 3.175 ; 
            RECT 23.425 15.905 23.635 16.285 ; 
            RECT 23.45 12.305 23.61 16.285 ; 
            RECT 23.535 3.555 23.745 3.935 ; 
            RECT 23.56 3.555 23.72 5.535 ; 
            RECT 23.705 16.665 23.865 17.29 ; 
            RECT 23.935 15.905 24.145 16.285 ; 
            RECT 23.96 12.305 24.12 16.285 ; 
            RECT 24.66 3.555 24.87 3.935 ; 
            RECT 24.685 3.555 24.845 5.535 ; 
            RECT 24.94 2.55 25.1 3.175 ; 
            RECT 25.06 15.905 25.27 16.285 ; 
            RECT 25.085 12.305 25.245 16.285 ; 
            RECT 25.17 3.555 25.38 3.935 ; 
            RECT 25.195 3.555 25.355 5.535 ; 
            RECT 25.34 16.665 25.5 17.29 ; 
            RECT 25.485 5.96 27.105 6.17 ; 
            RECT 25.57 15.905 25.78 16.285 ; 
            RECT 25.595 12.305 25.755 16.285 ; 
            RECT 25.68 5.175 25.89 5.555 ; 
            RECT 25.705 3.575 25.865 5.555 ; 
            RECT 25.765 21.025 26.065 21.325 ; 
            RECT 25.765 21.925 26.065 22.225 ; 
            RECT 25.765 22.825 26.065 23.125 ; 
            RECT 25.765 25.675 26.065 25.975 ; 
            RECT 25.765 26.575 26.065 26.875 ; 
            RECT 25.765 27.475 26.065 27.775 ; 
            RECT 25.885 11.67 27.505 11.88 ; 
            RECT 26.08 12.285 26.29 12.665 ; 
            RECT 26.105 12.285 26.265 16.265 ; 
            RECT 26.19 3.555 26.4 3.935 ; 
            RECT 26.215 3.555 26.375 5.535 ; 
            RECT 26.59 15.905 26.8 16.285 ; 
            RECT 26.61 20.1 26.87 24.05 ; 
            RECT 26.61 24.75 26.87 28.7 ; 
            RECT 26.615 12.305 26.775 16.285 ; 
            RECT 26.7 5.175 26.91 5.555 ; 
            RECT 26.725 3.575 26.885 5.555 ; 
            RECT 27.1 12.285 27.31 12.665 ; 
            RECT 27.125 12.285 27.285 16.265 ; 
            RECT 27.21 3.555 27.42 3.935 ; 
            RECT 27.235 3.555 27.395 5.535 ; 
            RECT 27.49 2.55 27.65 3.175 ; 
            RECT 27.61 15.905 27.82 16.285 ; 
            RECT 27.635 12.305 27.795 16.285 ; 
            RECT 27.72 3.555 27.93 3.935 ; 
            RECT 27.745 3.555 27.905 5.535 ; 
            RECT 27.89 16.665 28.05 17.29 ; 
            RECT 28.12 15.905 28.33 16.285 ; 
            RECT 28.145 12.305 28.305 16.285 ; 
            RECT 28.21 2.71 28.47 6.405 ; 
            RECT 28.61 11.435 28.87 17.13 ; 
        LAYER Metal2 ;
            RECT 0.86 21.93 2.5 22.22 ; 
            RECT 0.86 26.58 2.5 26.87 ; 
            RECT 1.185 17.16 1.915 17.36 ; 
            RECT 1.295 2.48 2.025 2.68 ; 
            RECT 1.4 17.16 1.7 17.36 ; 
            RECT 1.43 23.185 1.63 23.915 ; 
            RECT 1.43 26.58 1.63 26.87 ; 
            RECT 1.43 27.835 1.63 28.565 ; 
            RECT 1.5 14.9 4.43 15.28 ; 
            RECT 1.5 14.9 4.73 15.28 ; 
            RECT 1.5 15.49 4.43 15.87 ; 
            RECT 1.5 16.08 4.43 16.46 ; 
            RECT 1.51 2.48 1.81 2.68 ; 
            RECT 1.61 3.38 3.52 3.76 ; 
            RECT 1.61 3.97 3.52 4.35 ; 
            RECT 1.86 3.97 2.16 4.35 ; 
            RECT 2.2 4.585 2.93 4.785 ; 
            RECT 2.2 21.93 2.5 22.22 ; 
            RECT 2.345 14.465 3.075 14.665 ; 
            RECT 2.345 14.465 3.375 14.665 ; 
            RECT 2.415 3.38 2.715 3.76 ; 
            RECT 2.415 4.585 2.715 4.785 ; 
            RECT 2.45 15.49 2.75 15.87 ; 
            RECT 2.815 16.08 3.115 16.46 ; 
            RECT 3.025 14.465 3.325 14.665 ; 
            RECT 3.11 16.695 3.84 16.895 ; 
            RECT 3.11 16.695 4.14 16.895 ; 
            RECT 3.79 16.695 4.09 16.895 ; 
            RECT 4.38 14.9 4.68 15.28 ; 
            RECT 4.775 3.555 10.255 3.935 ; 
            RECT 4.775 4.365 10.255 4.745 ; 
            RECT 4.775 5.175 10.255 5.555 ; 
            RECT 6.195 14.285 9.635 14.665 ; 
            RECT 6.195 15.905 9.635 16.285 ; 
            RECT 6.825 5.175 7.125 5.555 ; 
            RECT 7.15 2.945 7.88 3.145 ; 
            RECT 7.15 2.945 8.48 3.145 ; 
            RECT 7.15 5.965 7.88 6.165 ; 
            RECT 7.345 14.285 7.645 14.665 ; 
            RECT 7.365 3.555 7.665 3.935 ; 
            RECT 7.365 5.965 7.665 6.165 ; 
            RECT 7.55 13.675 8.28 13.875 ; 
            RECT 7.765 15.905 8.065 16.285 ; 
            RECT 7.9 13.675 8.2 13.875 ; 
            RECT 8.13 2.945 8.43 3.145 ; 
            RECT 11.4 14.285 14.84 14.665 ; 
            RECT 11.4 15.905 14.84 16.285 ; 
            RECT 11.51 3.555 13.93 3.935 ; 
            RECT 11.51 5.175 13.93 5.555 ; 
            RECT 12.06 5.175 12.36 5.555 ; 
            RECT 12.355 5.965 13.085 6.165 ; 
            RECT 12.57 3.555 12.87 3.935 ; 
            RECT 12.57 5.965 12.87 6.165 ; 
            RECT 12.755 13.675 13.485 13.875 ; 
            RECT 12.97 15.905 13.27 16.285 ; 
            RECT 13.105 13.675 13.405 13.875 ; 
            RECT 13.65 14.285 13.95 14.665 ; 
            RECT 15.185 3.555 17.605 3.935 ; 
            RECT 15.185 4.175 17.605 4.555 ; 
            RECT 15.585 14.285 18.005 14.665 ; 
            RECT 15.585 15.905 18.005 16.285 ; 
            RECT 15.735 4.175 16.035 4.555 ; 
            RECT 16.03 4.965 16.76 5.165 ; 
            RECT 16.245 3.555 16.545 3.935 ; 
            RECT 16.245 4.965 16.545 5.165 ; 
            RECT 16.43 13.675 17.16 13.875 ; 
            RECT 16.645 15.905 16.945 16.285 ; 
            RECT 16.78 13.675 17.08 13.875 ; 
            RECT 17.335 14.285 17.635 14.665 ; 
            RECT 18.35 3.555 23.83 3.935 ; 
            RECT 18.35 4.365 23.83 4.745 ; 
            RECT 18.35 5.175 23.83 5.555 ; 
            RECT 18.75 12.285 24.23 12.665 ; 
            RECT 18.75 14.095 24.23 14.475 ; 
            RECT 18.75 15.905 24.23 16.285 ; 
            RECT 20.4 5.175 20.7 5.555 ; 
            RECT 20.4 12.285 20.7 12.665 ; 
            RECT 20.725 2.945 21.455 3.145 ; 
            RECT 20.725 2.945 22.055 3.145 ; 
            RECT 20.725 5.965 21.455 6.165 ; 
            RECT 20.8 15.905 21.1 16.285 ; 
            RECT 20.94 3.555 21.24 3.935 ; 
            RECT 20.94 5.965 21.24 6.165 ; 
            RECT 21.125 11.675 21.855 11.875 ; 
            RECT 21.125 11.675 22.755 11.875 ; 
            RECT 21.125 16.695 21.855 16.895 ; 
            RECT 21.34 16.695 21.64 16.895 ; 
            RECT 21.705 2.945 22.005 3.145 ; 
            RECT 22.405 11.675 22.705 11.875 ; 
            RECT 24.575 3.555 28.015 3.935 ; 
            RECT 24.575 5.175 28.015 5.555 ; 
            RECT 24.975 12.285 28.415 12.665 ; 
            RECT 24.975 15.905 28.415 16.285 ; 
            RECT 25.625 3.555 25.925 3.935 ; 
            RECT 25.625 15.905 25.925 16.285 ; 
            RECT 25.77 21.93 27.41 22.22 ; 
            RECT 25.77 26.58 27.41 26.87 ; 
            RECT 25.93 5.965 26.66 6.165 ; 
            RECT 26.145 5.965 26.445 6.165 ; 
            RECT 26.33 11.675 27.06 11.875 ; 
            RECT 26.68 11.675 26.98 11.875 ; 
            RECT 27.11 21.93 40.415 22.22 ; 
            RECT 27.11 26.58 40.415 26.87 ; 
            RECT 27.225 5.175 27.525 5.555 ; 
            RECT 27.225 12.285 27.525 12.665 ; 
            RECT 40.115 21.93 40.415 22.22 ; 
            RECT 40.115 26.58 40.415 26.87 ; 
        LAYER Metal3 ;
            RECT 0.75 4.05 1.05 4.35 ; 
            RECT 0.75 4.05 1.05 8.365 ; 
            RECT 0.75 8.065 1.05 8.365 ; 
            RECT 1.36 26.51 1.7 26.94 ; 
            RECT 1.4 17.16 1.7 17.36 ; 
            RECT 1.4 17.16 1.7 19.45 ; 
            RECT 1.4 18.25 1.7 19.45 ; 
            RECT 1.43 23.185 1.63 23.915 ; 
            RECT 1.43 27.835 1.63 28.565 ; 
            RECT 1.51 0.6 1.81 1.8 ; 
            RECT 1.51 0.6 1.81 2.68 ; 
            RECT 1.51 2.48 1.81 2.68 ; 
            RECT 1.86 3.97 2.16 4.35 ; 
            RECT 1.86 3.97 2.16 7.765 ; 
            RECT 1.86 7.465 2.16 7.765 ; 
            RECT 2.2 18.25 2.5 19.45 ; 
            RECT 2.2 18.25 2.5 22.22 ; 
            RECT 2.2 21.93 2.5 22.22 ; 
            RECT 2.415 0.6 2.715 1.8 ; 
            RECT 2.415 0.6 2.715 3.76 ; 
            RECT 2.415 3.38 2.715 3.76 ; 
            RECT 2.415 4.585 2.715 4.785 ; 
            RECT 2.415 4.585 2.715 8.365 ; 
            RECT 2.415 8.065 2.715 8.365 ; 
            RECT 2.45 9.865 2.75 10.165 ; 
            RECT 2.45 9.865 2.75 15.87 ; 
            RECT 2.45 15.49 2.75 15.87 ; 
            RECT 2.815 16.08 3.115 16.46 ; 
            RECT 2.815 16.08 3.115 19.45 ; 
            RECT 2.815 18.25 3.115 19.45 ; 
            RECT 3.025 7.465 3.325 7.765 ; 
            RECT 3.025 7.465 3.325 14.665 ; 
            RECT 3.025 14.465 3.325 14.665 ; 
            RECT 3.79 8.065 4.09 8.365 ; 
            RECT 3.79 8.065 4.09 16.895 ; 
            RECT 3.79 16.695 4.09 16.895 ; 
            RECT 4.38 7.465 4.68 7.765 ; 
            RECT 4.38 7.465 4.68 15.28 ; 
            RECT 4.38 14.9 4.68 15.28 ; 
            RECT 5.7 3.35 6 3.65 ; 
            RECT 5.7 3.35 6 8.965 ; 
            RECT 5.7 8.665 6 8.965 ; 
            RECT 6.825 5.175 7.125 5.555 ; 
            RECT 6.825 5.175 7.125 10.165 ; 
            RECT 6.825 9.865 7.125 10.165 ; 
            RECT 7.345 9.865 7.645 10.165 ; 
            RECT 7.345 9.865 7.645 14.665 ; 
            RECT 7.345 14.285 7.645 14.665 ; 
            RECT 7.365 0.6 7.665 1.8 ; 
            RECT 7.365 0.6 7.665 3.935 ; 
            RECT 7.365 3.555 7.665 3.935 ; 
            RECT 7.365 5.965 7.665 6.165 ; 
            RECT 7.365 5.965 7.665 8.965 ; 
            RECT 7.365 8.665 7.665 8.965 ; 
            RECT 7.765 15.905 8.065 16.285 ; 
            RECT 7.765 15.905 8.065 19.45 ; 
            RECT 7.765 18.25 8.065 19.45 ; 
            RECT 7.9 8.665 8.2 8.965 ; 
            RECT 7.9 8.665 8.2 13.875 ; 
            RECT 7.9 13.675 8.2 13.875 ; 
            RECT 8.13 2.945 8.43 3.145 ; 
            RECT 8.13 2.945 8.43 7.765 ; 
            RECT 8.13 7.465 8.43 7.765 ; 
            RECT 12.06 5.175 12.36 5.555 ; 
            RECT 12.06 5.175 12.36 8.365 ; 
            RECT 12.06 8.065 12.36 8.365 ; 
            RECT 12.57 0.6 12.87 1.8 ; 
            RECT 12.57 0.6 12.87 3.935 ; 
            RECT 12.57 3.555 12.87 3.935 ; 
            RECT 12.57 5.965 12.87 6.165 ; 
            RECT 12.57 5.965 12.87 10.165 ; 
            RECT 12.57 9.865 12.87 10.165 ; 
            RECT 12.97 15.905 13.27 16.285 ; 
            RECT 12.97 15.905 13.27 19.45 ; 
            RECT 12.97 18.25 13.27 19.45 ; 
            RECT 13.105 9.865 13.405 10.165 ; 
            RECT 13.105 9.865 13.405 13.875 ; 
            RECT 13.105 13.675 13.405 13.875 ; 
            RECT 13.65 8.065 13.95 8.365 ; 
            RECT 13.65 8.065 13.95 14.665 ; 
            RECT 13.65 14.285 13.95 14.665 ; 
            RECT 14.58 2.65 14.88 2.95 ; 
            RECT 14.58 2.65 14.88 8.965 ; 
            RECT 14.58 8.665 14.88 8.965 ; 
            RECT 15.735 4.175 16.035 4.555 ; 
            RECT 15.735 4.175 16.035 7.765 ; 
            RECT 15.735 7.465 16.035 7.765 ; 
            RECT 16.245 0.6 16.545 1.8 ; 
            RECT 16.245 0.6 16.545 3.935 ; 
            RECT 16.245 3.555 16.545 3.935 ; 
            RECT 16.245 4.965 16.545 5.165 ; 
            RECT 16.245 4.965 16.545 8.965 ; 
            RECT 16.245 8.665 16.545 8.965 ; 
            RECT 16.645 15.905 16.945 16.285 ; 
            RECT 16.645 15.905 16.945 19.45 ; 
            RECT 16.645 18.25 16.945 19.45 ; 
            RECT 16.78 8.665 17.08 8.965 ; 
            RECT 16.78 8.665 17.08 13.875 ; 
            RECT 16.78 13.675 17.08 13.875 ; 
            RECT 17.335 7.465 17.635 7.765 ; 
            RECT 17.335 7.465 17.635 14.665 ; 
            RECT 17.335 14.285 17.635 14.665 ; 
            RECT 20.4 5.175 20.7 5.555 ; 
            RECT 20.4 5.175 20.7 9.565 ; 
            RECT 20.4 9.265 20.7 9.565 ; 
            RECT 20.4 9.265 20.7 12.665 ; 
            RECT 20.4 12.285 20.7 12.665 ; 
            RECT 20.8 15.905 21.1 16.285 ; 
            RECT 20.8 15.905 21.1 19.45 ; 
            RECT 20.8 18.25 21.1 19.45 ; 
            RECT 20.94 0.6 21.24 1.8 ; 
            RECT 20.94 0.6 21.24 3.935 ; 
            RECT 20.94 3.555 21.24 3.935 ; 
            RECT 20.94 5.965 21.24 6.165 ; 
            RECT 20.94 5.965 21.24 7.765 ; 
            RECT 20.94 7.465 21.24 7.765 ; 
            RECT 21.34 9.865 21.64 10.165 ; 
            RECT 21.34 9.865 21.64 16.895 ; 
            RECT 21.34 16.695 21.64 16.895 ; 
            RECT 21.705 2.945 22.005 3.145 ; 
            RECT 21.705 2.945 22.005 8.365 ; 
            RECT 21.705 8.065 22.005 8.365 ; 
            RECT 22.405 7.465 22.705 7.765 ; 
            RECT 22.405 7.465 22.705 11.875 ; 
            RECT 22.405 11.675 22.705 11.875 ; 
            RECT 25.625 3.555 25.925 3.935 ; 
            RECT 25.625 3.555 25.925 8.965 ; 
            RECT 25.625 8.665 25.925 8.965 ; 
            RECT 25.625 8.665 25.925 16.285 ; 
            RECT 25.625 15.905 25.925 16.285 ; 
            RECT 26.145 5.965 26.445 6.165 ; 
            RECT 26.145 5.965 26.445 10.165 ; 
            RECT 26.145 9.865 26.445 10.165 ; 
            RECT 26.68 8.065 26.98 8.365 ; 
            RECT 26.68 8.065 26.98 11.875 ; 
            RECT 26.68 11.675 26.98 11.875 ; 
            RECT 27.225 5.175 27.525 5.555 ; 
            RECT 27.225 5.175 27.525 9.565 ; 
            RECT 27.225 9.265 27.525 9.565 ; 
            RECT 27.225 9.265 27.525 12.665 ; 
            RECT 27.225 12.285 27.525 12.665 ; 
            RECT 40.115 8.665 40.415 8.965 ; 
            RECT 40.115 8.665 40.415 26.87 ; 
            RECT 40.115 17.97 40.415 19.23 ; 
            RECT 40.115 21.93 40.415 22.22 ; 
            RECT 40.115 26.58 40.415 26.87 ; 
        LAYER Metal4 ;
            RECT 0 0.6 1.09 1.8 ; 
            RECT 0 2.65 14.88 2.95 ; 
            RECT 0 3.35 6 3.65 ; 
            RECT 0 4.05 1.05 4.35 ; 
            RECT 0 7.465 9.38 7.765 ; 
            RECT 0 9.865 28.16 10.165 ; 
            RECT 0 18.25 1.09 19.45 ; 
            RECT 0.7 8.065 5.34 8.365 ; 
            RECT 0.75 4.05 1.05 4.35 ; 
            RECT 0.75 8.065 1.05 8.365 ; 
            RECT 0.79 0.6 29.13 1.8 ; 
            RECT 0.79 18.25 29.13 19.45 ; 
            RECT 1.36 26.51 1.7 26.94 ; 
            RECT 1.4 18.25 1.7 19.45 ; 
            RECT 1.43 0.6 1.63 1.8 ; 
            RECT 1.43 23.185 1.63 23.915 ; 
            RECT 1.43 27.835 1.63 28.565 ; 
            RECT 1.51 0.6 1.81 1.8 ; 
            RECT 1.86 7.465 2.16 7.765 ; 
            RECT 2.2 18.25 2.5 19.45 ; 
            RECT 2.415 0.6 2.715 1.8 ; 
            RECT 2.415 8.065 2.715 8.365 ; 
            RECT 2.45 9.865 2.75 10.165 ; 
            RECT 2.815 18.25 3.115 19.45 ; 
            RECT 3.025 7.465 3.325 7.765 ; 
            RECT 3.79 8.065 4.09 8.365 ; 
            RECT 4.38 7.465 4.68 7.765 ; 
            RECT 5.65 8.665 9.78 8.965 ; 
            RECT 5.7 3.35 6 3.65 ; 
            RECT 5.7 8.665 6 8.965 ; 
            RECT 6.825 9.865 7.125 10.165 ; 
            RECT 7.345 9.865 7.645 10.165 ; 
            RECT 7.365 0.6 7.665 1.8 ; 
            RECT 7.365 8.665 7.665 8.965 ; 
            RECT 7.765 18.25 8.065 19.45 ; 
            RECT 7.9 8.665 8.2 8.965 ; 
            RECT 8.13 7.465 8.43 7.765 ; 
            RECT 9.9 8.065 28.56 8.365 ; 
            RECT 12.06 8.065 12.36 8.365 ; 
            RECT 12.57 0.6 12.87 1.8 ; 
            RECT 12.57 9.865 12.87 10.165 ; 
            RECT 12.97 18.25 13.27 19.45 ; 
            RECT 13.105 9.865 13.405 10.165 ; 
            RECT 13.65 8.065 13.95 8.365 ; 
            RECT 13.685 7.465 23.355 7.765 ; 
            RECT 14.53 8.665 18.66 8.965 ; 
            RECT 14.58 2.65 14.88 2.95 ; 
            RECT 14.58 8.665 14.88 8.965 ; 
            RECT 15.735 7.465 16.035 7.765 ; 
            RECT 16.245 0.6 16.545 1.8 ; 
            RECT 16.245 8.665 16.545 8.965 ; 
            RECT 16.645 18.25 16.945 19.45 ; 
            RECT 16.78 8.665 17.08 8.965 ; 
            RECT 16.85 9.265 29.915 9.565 ; 
            RECT 17.335 7.465 17.635 7.765 ; 
            RECT 20.4 9.265 20.7 9.565 ; 
            RECT 20.8 18.25 21.1 19.45 ; 
            RECT 20.94 0.6 21.24 1.8 ; 
            RECT 20.94 7.465 21.24 7.765 ; 
            RECT 21.34 9.865 21.64 10.165 ; 
            RECT 21.705 8.065 22.005 8.365 ; 
            RECT 22.405 7.465 22.705 7.765 ; 
            RECT 23.075 8.665 29.915 8.965 ; 
            RECT 25.625 8.665 25.925 8.965 ; 
            RECT 26.145 9.865 26.445 10.165 ; 
            RECT 26.68 8.065 26.98 8.365 ; 
            RECT 27.225 9.265 27.525 9.565 ; 
            RECT 29.615 9.265 40.895 9.565 ; 
            RECT 40.115 8.665 40.415 8.965 ; 
            RECT 40.115 17.97 40.415 19.23 ; 
        LAYER Metal5 ;
            RECT 1.43 0 39.035 37.2 ; 
            RECT 1.43 0.6 1.63 1.8 ; 
            RECT 1.43 23.185 1.63 23.915 ; 
            RECT 1.43 26.58 1.63 26.87 ; 
            RECT 1.43 27.835 1.63 28.565 ; 
            RECT 40.115 17.97 40.415 19.23 ; 
        LAYER TopMetal1 ;
            RECT 2.375 0.54 38.495 36.66 ; 
            RECT 38.49 17.78 40.895 19.42 ; 
            RECT 40.115 17.97 40.415 19.23 ; 
    END 
END pg_buffer 
END LIBRARY 

